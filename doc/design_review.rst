Design review of jinpeak-rx
===========================

The findings of the design review of the plan (R1-R11), of the second review of the plan (S1,
S2), of the review of the first build (R12-R16), of the review of the revised plan (R17-R21),
of the review of the extension (R22-R26: every leaf drawn, power-down, a second channel) and of
the start-up timing on the extracted channel (T1).
Each row gives the failing case, its severity, the fix or the reason for none, and the bench,
run or test that covers it. Benches are those of ``signoff/rx.toml`` and of each drawn leaf's
configuration (``signoff/<leaf>.toml``); their figures are in the README's results and the
datasheet, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The triode gate resistor opens at ss_cold (output CM near the triode threshold).
     - high
     - M_L at L = 0.3 (lower V_T) raises the ss_cold output CM to 0.60 V; six triode branches
       sized so the servo holds them there; RB across them bounds R_g.
     - ``ac`` at ss_cold (bw, peaking); ``bias`` (vtune, triode_share)
   * - R2
     - M_L's current was an open-loop difference of the input and bleed currents.
     - high
     - Common-mode loop on the bleed holds M_L at its replica's density; its comparator's
       offset made small by an NMOS transconductor (failure F12).
     - ``bias`` (iml_ratio); ``bias_loop`` (cm_pm)
   * - R3
     - The DAC step did not fit the transimpedance range.
     - medium
     - I_u from an rppd-referenced current, so I_u x RF is free of the sheet resistance
       (failure F13).
     - ``dac`` (dac_step), every corner; ``make crossings``
   * - R4
     - The TIA loop could not be broken.
     - high
     - fb_m and fb_r brought out and joined in rx_channel.
     - ``tia_loop`` (tia_pm), every corner
   * - R5
     - The search read a stale decision; the half step was a quarter.
     - high
     - Two settle cycles, compare on the falling edge, keep on the next rising edge; a steered
       half cell.
     - ``logic`` (logic_reset); ``cal``; ``dac`` (dac_half); planted fault
       sar_kept_bit_sense
   * - R6
     - The residual offset budget was spent twice.
     - medium
     - Comparator resized; its sigma found with ``mm_ok = 0`` (failure F6).
     - ``comparator`` (cmp_sigma) at tt and ss_cold; ``make comparator-corners``; ``cal``
       (offset), 30 samples a corner
   * - R7
     - The end codes drive the load out of its linear range.
     - low
     - The step is taken over codes 8 to 24; DNL over all codes printed.
     - ``dac``; ``pulse`` (linear_range, the datasheet's linear output range)
   * - R8
     - Supply rejection rested on matching the untrimmed bench lacked.
     - high
     - Every AC bench runs calibrated; input pair L = 0.25; bias lines decoupled to vdd.
     - ``psrr`` (supply_ripple), 10 samples a corner
   * - R9
     - TIA peaking and the AI lift shared one peaking budget.
     - medium
     - The TIA is designed flat (phase margin above 95 deg); all peaking is the AI's.
     - ``tia_loop``; ``ac`` (peaking); ``ac_rload`` (bw_ratio)
   * - R10
     - The noise stretch could not close with a 1 kOhm TIA.
     - medium
     - Superseded by R12.
     - ``noise``
   * - R11
     - The resistor-loaded reference could not keep equal current.
     - medium
     - rppd loads of equal \|Zt(1 MHz)\|, ideal bleed sources of the operating current, loop
       frozen; both versions on the gain stage's schematic.
     - ``ac_rload`` (bw_ratio), which prints both versions' currents and output DC
   * - S1
     - A calibration taken before the bias loops settle is frozen at the wrong point.
     - high
     - A minimum rst_n low time of 50 us in the README.
     - ``powerup`` (powerup_offset) at tt and ss_cold
   * - S2
     - The half step's direction was unstated.
     - medium
     - half = 1 moves Vdiff down by 1/2 LSB in the DAC, the logic and the search rule.
     - ``dac`` (dac_half); ``logic``; ``tests/test_measure.py``; ``model`` (its fitted half
       step); ``model_sweep``; planted fault dac_half_cell_length
   * - R12
     - Bandwidth bought with noise (3-4x the specified bandwidth, noise 257-304 nA).
     - high
     - RF 6 kOhm, TIA pole ~420 MHz lifted by the AI, DAC units 0.3/2 at ~0.6 uA (failure F7).
     - ``noise`` with its contributors' shares; ``ac`` with 10 samples a corner
   * - R13
     - The AI's gate resistance was mostly poly.
     - medium
     - Six triode branches carry ~60 % of the gate conductance; RB bounds it.
     - ``bias`` (triode_share) at tt
   * - R14
     - The TIA's PMOS load left saturation first.
     - high
     - Headroom of every signal device held at 50 mV; the bleed widened (failure F11).
     - ``sat`` (headroom) at 1.08 V, -20 C, every process corner
   * - R15
     - The comparator was measured away from its operating point.
     - medium
     - The comparator bench takes the channel's output common mode of its corner.
     - ``comparator``; ``make comparator-corners`` (doc/comparator_corners.md)
   * - R16
     - The drawn core adds load the schematic lacks.
     - high
     - Every rx bench simulates the extracted gain stage; the triode wells' junction, which no
       netlist carries, is estimated and kept on the outputs.
     - ``signoff/rx.toml`` with the stage's layout; ``signoff/gain_stage.toml``
   * - R17
     - The vtune servo rested at its rail at the slow corners.
     - high
     - Output CM raised (M_L at L = 0.3), three-branch replica, two-stage OTA without
       systematic offset, Miller capacitor with a nulling resistor (failures F8, F10).
     - ``bias`` (vtune, 10 samples a corner); ``bias_loop`` (servo_pm); planted fault
       servo_inputs_swapped
   * - R18
     - The noise budget left out the AI's gate resistance.
     - high
     - R_g ~0.8 kOhm beside ~0.7 pF of gate capacitance (M_L's own and a matched cap_cmim).
     - ``noise`` (share_ai_rg_pct)
   * - R19
     - CI's time did not fit.
     - high
     - cal ends at 1.4 us; transients print at 1 ns and 10 ns; the long transients start
       first; the comparator's five corners are a make target; faults aim at short benches.
     - ``.ci/run`` time
   * - R20
     - The -3 dB point sits on a shallow shelf, sensitive to the M_L gate's load.
     - medium
     - The gate capacitance is mostly M_L's own and a matched cap_cmim; the balance is struck
       on the extracted stage. The 5 fF wiring budget on each M_L gate is missed (~23 fF),
       pending ``ml_gate_wiring`` (failure F16). The model carries the TIA's own two poles
       beside the AI's pole pair and zero.
     - ``ac`` on the extracted stage, 10 samples a corner; ``model`` (model_bw) at every corner
   * - R21
     - The DAC step leaves its window at the crossings.
     - medium
     - rppd-referenced DAC current; M_L replica current half constant, half PTAT/R (failure
       F13).
     - ``dac``; ``make crossings`` (doc/crossings.md)
   * - R22
     - A reset during power-down ends the search at an end code with done high.
     - high
     - en enters sar_cal through a two-flop synchroniser; while it is low and for a wake count
       of 1,024 cycles after it rises the search is held, done is low and the code holds; a
       reset met meanwhile starts its search when the count ends. A start with en high keeps
       the count where it stands (0 in the simulator), so cal reads 18 cycles (failures F21, F22).
     - ``logic`` (Icarus cases: a reset with en low, en falling mid-search, a release 1 us
       after en rises; each checks done and the final code); ``powerup`` (rst_n pulsed while
       powered down, then wake: rows powerup_offset, powerup_done_held); ``cal`` (18 cycles);
       planted fault sar_wake_count_skipped
   * - R23
     - The wake row is met the moment en rises.
     - medium-high
     - wake is the last time after en rises at which any criterion is outside its band:
       differential within 10 mV, output CM within 10 mV, vtune and vb_bleed within 2 %, a
       5 uA, 2 ns test pulse every 2 us within 5 % of the awake one. The CM integrator was
       halved to 12 pF when the wake missed at ss_hot (failure F25).
     - ``wake`` (each criterion's last exit printed; tt and ss_cold in CI);
       ``make wake-corners`` (the other three corners, and a run with the integrator slowed to
       half its rate, doc/wake_corners.md)
   * - R24
     - The dual's pin plan puts one channel's outputs onto its neighbour's pd.
     - medium
     - Belongs to the next issue (the two channels drawn side by side): outputs on the edge
       facing the TDC, a vss shield on the common edge, coupling budget 0.3 fF. Not built yet.
     - Not covered yet: the dual's extraction and xtalk.ac_db come with the dual
   * - R25
     - The extension breaks the 30-minute CI aim.
     - medium
     - wake starts from the en-low operating point and ends by ``stop when`` once its
       criteria have held for 5 us; CI runs it at tt and ss_cold, ``make wake-corners`` the
       other three; pdn is a 4 us transient.
     - ``.ci/run`` wall-clock time and each bench's CPU time, given in the closing note of
       the issue that built power-down
   * - R26
     - The power-down current leaves out the logic, whose clock keeps running.
     - medium
     - sar_cal gates its clock with en (the gate opens on raw en and through a reset, the
       synchroniser runs on the gated clock); the logic's power at en low from the flow is
       added to the channel's (failure F20).
     - ``flow`` (row logic_pdn, from the routed netlist's activity while asleep); goal
       pdn_total_ua (rows pdn_idd plus logic_pdn <= 1 uA); ``logic`` (outputs and code held
       while asleep). No bench checks flop by flop that only the synchroniser toggles.
   * - T1
     - A release during the wake count broke cal_cycles; cmp's input delay (5 ns) understated
       the comparator's.
     - medium
     - Release rule in the README and datasheet; cmp's -max 18 ns (failures F31, F32).
     - ``flow`` (flow_setup); no bench times a release during the count
