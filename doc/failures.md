# Design failures met, with cause and fix

Each entry names the run that showed it. Runs are `signoff sim signoff/rx.toml BENCH --corner C
--samples 0` unless said; block runs are `python3 benches/blocks/run.py benches/blocks/NAME.sp`.

## F1 — DAC step below 4 mV at ss_hot (dac_step, first cut)
- Seen: dac at ss_hot printed lsb_mv = 3.79 (tt 4.66, ff_cold 5.30), with the TIA's RF at 2.5 kOhm
  (ac at tt: zt_dbohm = 67.16, i.e. Zt_diff = 2.28 kOhm, under the architecture's 2.5 kOhm).
- Cause: the gain stage's gain in the channel is about 1.14, not 1.25, because the TIA output
  (about 0.56 V at tt) sets a lower input-pair current than the stand-in used in the block bench;
  the hot corners lose a further 1 dB of Zt. The step is 2 I_u Zt_diff, so the whole window
  moved low.
- Fix: RF 1.0/9.4 um -> 1.0/10.3 um rppd (2.75 kOhm), centring the step's corner spread in
  4-6 mV: dac then printed 5.06 (tt), 4.13 (ss_hot), 5.76 (ff_cold) mV; ac at tt 67.90 dBohm.
  Noise also gains from the larger RF.

## F2 — The gain stage alone cannot reach 1.45x its resistor-loaded bandwidth (block bench)
- Seen: benches/blocks/gain_stage.sp (a block bench since removed) printed a stage-alone ratio of 1.09-1.13 (tt, ss_cold,
  ff_hot).
- Cause: at 1 mA a side and a gain of 1.25, gm_L is about 4.5 mS and the resistor-loaded stage
  alone already reaches about 3 GHz, near M_L's own f_T; the active inductor's added
  capacitance eats most of the lift there.
- Fix: none needed for the row, which the specification takes on the whole channel (the stage
  in its place): the AI is tuned to lift the TIA's roll-off (the stage alone peaks about
  2.5 dB near 2.5 GHz), and ac_rload on the channel printed bw_ratio = 1.63 at tt.

## F3 — Triodes off at ss_cold (R1)
- Seen: bias at ss_cold printed vtune = 0 V and r_triode = 17.9 kOhm: at an output common mode
  of 0.455 V the triode PMOS are nearly off even with their gates at 0 V.
- Cause: the output common mode at ss_cold (vdd 1.08 V, V_SG of M_L at its density) is lower
  than the plan's 0.52-0.56 V; the triode's resistance is steep there (tool notes: 52 kOhm at a
  0.45 V source).
- Fix: the recorded design decision of the plan's risks: an rppd RB (2.1 kOhm) across each
  side's triode branches bounds the AI's gate resistance (r_ai = 1.96 kOhm at ss_cold against
  1.54 kOhm at tt); ac at ss_cold printed no peaking.

## F4 — Comparator output glitched while the latch nodes fell together (strongarm, block bench)
- Seen: in benches/blocks/strongarm.sp the first cut's `cmp` toggled more often than the
  decisions did (the bench counts cmp's edges against the decisions' toggles).
- Cause: both StrongARM output nodes fall together at the start of each evaluation; the SR
  latch's inverters saw both as low for a moment and set and reset the latch.
- Fix: skewed inverters (weak 0.3/0.5 PMOS, 1/0.13 NMOS) between the latch nodes and the NOR SR
  latch, so that only a resolved node reaches it; the bench then printed cmp_edges = 8 of 8.

## F5 — Comparator isolation slower than 10 ns at ss_cold (strongarm, block bench)
- Seen: a copy of the block bench at an input common mode of 0.5 V printed tau_iso_ns = 10.2
  at ss_cold with 0.5/16 um rppd isolation, over the architecture's 10 ns.
- Cause: wcs rppd (+10 %) and the pair's gate capacitance, which grows with the cap_cmim added
  to bound kickback.
- Fix: isolation rppd 0.5/14.5 um; the block bench then printed tau_iso_ns = 8.2 at ss_cold with
  a common mode of 0.6 V. At 0.45 V (the channel's ss_cold common mode) the bench's measure gave
  no valid figure (0.0025 ns), so that point is not shown.

## F6 — Comparator offset sigma over the review's budget (R6), closed
- Seen: the comparator bench over 10 samples at tt gave sigma 1.65 mV at a fixed 0.6 V input
  common mode, and 2.62 mV at the channel's common mode of 0.79 V, against 1.0 mV.
- Cause: found with the kit's per-instance `mm_ok = 0`, one device group at a time, at the
  channel's common mode (each switched-off device followed by a dummy copy so that the later
  devices keep their draws). The wide 4/0.13 tail switch drove the pair hard, so the pair
  integrated for ~0.3 ns and gained only ~3; the 4/0.5 latch NMOS (3.9 mV sigma each) then
  added 1.7 mV at the input, and the pair's current-factor mismatch ~0.6 mV. Latch NMOS only:
  1.70 mV; pair only: 1.08 mV; all on: 2.62 mV at tt.
- Fix: a 0.5/1 tail that limits the current, input pair 64/1.5 (8 fingers), latch NMOS 8/1,
  latch PMOS 4/1, isolation 1/29 um rppd, gate capacitors removed (with them the isolation time
  constant passed 10 ns). Sigma 0.66 mV at tt and 0.62 mV at ss_cold
  (`signoff sim signoff/rx.toml comparator --samples 10`); all five corners in
  doc/comparator_corners.md. Decision time at +/-1 mV rose from 1.6 to 7.4 ns (half period 25 ns).

## F7 — Noise stretch missed, attempts 2 and 3 (R12, R18)
- Seen: attempt 1 of the first build (RF 2.5 -> 2.75 kOhm) left noise at 257-304 nA against
  150 nA. The bench's contributor shares showed the 31 DAC units alone at 45 % of the output
  noise power at RF ~5 kOhm (scratch sweep of the channel, tt), most of it the units'
  induced gate noise: long 1/4 units have a large C_gs at a tiny g_m.
- Attempt 2 (commit a3a8a28, schematics, no wire loads on the stage): RF 6 kOhm (TIA pole
  ~420 MHz), DAC units 0.3/2 at ~0.6 uA, the AI re-tuned to lift the TIA pole with a long-L M_L
  and six triode branches: noise 103-124 nA over the five corners (`signoff sim ... noise`,
  five corners), bw 477-747 MHz.
- Attempt 3 (the final balance, gain stage extracted): see the README's results; 106-125 nA
  over the five corners, the shares being RF ~30 %, DAC ~22 %, TIA devices ~18 %, the AI's gate
  resistance ~10 %, the rest of the gain stage ~20 % (bench noise, signoff sim at the five
  corners on commit d7c11a7).
- Fix: the balance above; the row is met.

## F8 — The vtune servo railed at ss_cold and could not reach its target at ff_hot (R17)
- Seen: with the first-build single-stage OTA on the new triodes, the servo error was -4 mV
  at ss_cold and +7 mV at ff_hot against a ~10 mV sense drop (scratch op runs of the channel).
- Cause: three in turn. The output common mode at ss_cold (0.52 V with M_L at L = 0.13) left
  the triodes in deep weak inversion; the OTA's PMOS input pair at L = 0.5 needed more V_SG
  than the M_L replica, starving its tail; and the current-mirror load saw 0.13-0.65 V at its
  output against its diode's ~0.3 V, a systematic offset of several mV.
- Fix: M_L at L = 0.3, whose |V_T| is lower than at 0.13 (V_SG at equal current per square
  0.509 -> 0.453 V at ss_cold), so the output common mode is 0.60 V there; triode branches
  12/0.3; a two-stage OTA whose first stage sees equal V_DS on both mirror devices, with the
  pair at 0.01 uA/um (tail V_SD 0.15 V at every corner). vtune now spans 0.13-0.67 V.

## F9 — A single wide finger does not match a fingered device (model)
- Seen: a 100/0.13 PMOS drawn as one finger needed V_SG 0.43 V at 0.12 uA where the same width
  in ten fingers needed 0.17 V (scratch op, tt); the M_L replica as one 10 um finger carried
  ~11 % less current density than M_L's 10 um fingers at the same voltage only once their
  finger widths were made equal.
- Fix: every replica and mirror pair in the bias block uses the finger width of the device it
  copies (MREP 10 um fingers like M_L, MT 6 um like the triodes, PDAC 0.3 um like the units).

## F10 — Servo phase margin 8 deg after the second stage (servo_pm)
- Seen: bias_loop at tt printed servo_pm_deg = 8.4 with the unity gain at 893 kHz.
- Cause: the Miller capacitor (0.6 pF) left the second stage's output pole (vtune carries CT
  1.35 pF and the triode gates) near the crossover, with the right-half-plane zero close by.
- Fix: 50x50 um Miller cap_cmim with a 0.5/200 um rppd nulling resistor in series: 56-69 deg
  over the five corners on the extracted stage.

## F11 — The bleed left saturation at ff, 1.08 V, -20 C (headroom)
- Seen: sat at ff_cold, 1.08 V, -20 C printed mb_n_mv = -20 (headroom row's own bench).
- Cause: the bleed's V_SD is M_L's V_SG, ~0.39 V at ff cold, while an 8/0.5 bleed at its
  0.2 mA needed more V_DSAT.
- Fix: bleeds 24/0.5 (6 fingers), a 24:1 copy of MBD: headroom 86-131 mV at every process corner.

## F12 — Common-mode loop offset of 6.5 mV (iml_ratio)
- Seen: vcm - vrep = +6.5 mV at tt (scratch op), i.e. M_L ~20 % off its replica's density,
  and the servo's replica triode at vrep saw a different source voltage than the real ones.
- Cause: the comparator's mirror diode sat at 0.25 V and the integrator node at 0.62 V (the
  PMOS transconductor's gate level): a V_DS difference on long but finite-r_out devices.
- Fix: an NMOS transconductor NX in weak inversion pulls the bleed diode directly, so the
  integrator node sits at ~0.27 V beside the diode's 0.25 V: offset 0.3 mV, iml_ratio 0.98-1.04.

## F13 — DAC step out of its window at the crossings (R21)
- Seen: with M_L fed from a PTAT/R current (a constant g_m for the AI) the step was 3.78 mV at
  ss devices with bcs passives and 6.04 mV at ff devices with wcs passives (`make crossings`
  on commit c53f2bd), inside the window at the five corners.
- Cause: g_m of M_L tracked 1/R, so the stage gain tracked R and the step went as R, while the
  five corners pair slow devices with slow passives and hid it. An attempt to hold the input
  pair's current instead, by a replica TIA leg that set the TIA load current, moved the TIA
  current from 1.0 to 2.1 mA over the corners and its own reference leg lost headroom at
  1.08 V; it was taken out.
- Fix: M_L's replica current is half a constant mirror of the bias current and half PTAT/R,
  and the DAC reference is V_GS(M1)/RC plus a small dV_GS/RP part, both rppd: the step is
  4.38-5.52 mV at the five corners and within the window at the crossings (doc/crossings.md).

## F14 — ac_rload hung with the gate capacitors in the stage
- Seen: the resistor-loaded reference's operating point fell back to a transient and ran for
  more than 8 minutes.
- Cause: removing M_L, the triodes and RB left CG on a floating node.
- Fix: the reference drops CG with the other active-inductor parts.

## F15 — A comparator transient could stop short without failing
- Seen: one sample at ss_cold stopped at 4.66 ns with "timestep too small" while ngspice exited
  0, and the offset search read a stale decision (-8.0 mV).
- Fix: the SR latch starts set (`.ic`), a stopped trial is re-run with a finer step, and the
  bench fails if any transient ends short.

## F16 — Layout: the M_L gate wiring budget and the triode wells
- Seen: layout/caps.py on the extraction gives ~23 fF on each M_L gate against the review's
  5 fF (R20), and 23-25 fF on the outputs (budget 30 fF).
- Cause: 6.3 fF of it is the M_L gate area counted again by the kit's Magic rules (poly over
  the well), ~2.7 fF the gate capacitor's fringe, ~3.4 fF the triodes; the rest is the two
  42 um gate bars across the 24-finger rows. The triode wells' junction to the substrate is not
  extracted at all.
- Fix: none for the gate figure, which stays on signoff/pending; against the ~0.7 pF on each M_L
  gate it moves the AI zero by about 3 %. The wells' junction is estimated at 49 fF a side and
  carried on the outputs in every simulation (spice/wire_loads.spice, triode_wells).
- Attempt 2 (gate bars on Metal4, over the field between the load well and the triode wells,
  each run of fingers joined in Metal2 with one stack up): gn 24.38 fF, gp 24.43 fF from
  23.14 and 23.75 (`signoff extract signoff/gain_stage.toml`, then layout/caps.py), worse: the
  kit's fringe per edge barely falls with height (34.8 aF/um on Metal2, 29.1 on Metal4), and
  the Metal2 joints and stacks add more than the higher bar saves. Signed off, not kept.
- Attempt 3 (the double count checked, then the real wiring cut): the kit's Magic extraction
  rules give poly over active 87.433 aF/um2 and 44.537 aF/um of edge, and its allpoly alias takes
  in the fet types, so M_L's gate region (24 fingers x 10 um x 0.30 um = 72 um2) lands on the
  gate net a second time: 6.30 fF a side, with no edge term (the gate borders diffusion and its
  own poly). One finger extracted alone at W = 5, 10 and 20 um steps by 131.4 and 262.3 aF, which
  is 87.433 x 0.3 x dW. The true wiring was thus 16.8 and 17.5 fF. Load contacts cut from 20 to
  10 % of the finger (6 uA a finger), the gate bars at Metal2's least width (0.2 um), the
  triode drain stacks moved clear of the source track and the triode and RB risers at Metal3's
  least width: gn 22.36 fF, gp 22.89 fF (16.06 and 16.59 without the double count), outputs
  23.5 and 25.5 fF (budget 30). `signoff run signoff/gain_stage.toml` SIGNOFF PASS; kept.
  Moving the gate capacitors changed gn/gp by about 0.1 fF, and the poly heads are the kit
  generator's minimum.
- Best figure after three attempts: 22.36 fF on gn and 22.89 fF on gp against 5 fF. What is left
  comes from the common-centroid row the architecture asks for (24 fingers of 10 um with the
  kit's contact heads, 15.1 fF with the double-counted area), the triode connections (4.2 fF),
  the gate capacitor and its drop (2.7 fF) and RB (1.2 fF); meeting 5 fF is not a drawing fix.
  gn and gp agree within 0.53 fF, and every row is met on the extraction that carries them.
  The row stays on signoff/pending with this figure.

## F17 — Crossings: the vtune servo at ff devices, cold, wcs passives
- Seen: `make crossings` at commit 204b937 gave servo_pm 23.9 deg at ff_cold_wcs (crossover
  2.3 MHz, 76 dB at DC), against 56 deg at the worst signed-off corner (ff_cold).
- Cause: the first stage's mirror (NA, NB and the second stage N2S, all 20 um long) put a pole
  near 2 MHz, and the 104 kOhm nulling resistor held the loop gain flat above its zero, so at the
  corner with the most gain the crossover moved into that pole.
- Fix: NA, NB and N2S 5 um long (the mirror pole moves past 10 MHz; the first stage's gain is set
  by PB anyway) and RZ 0.5/100 um. Block bench bias_loop: servo_pm 77-101 deg at the five
  corners and five crossings; vtune at 10 samples stays 0.12-0.39 V at ss_cold and tt.

## F18 — Model calibration: the logic library not loaded
- Seen: the first model_cal run at tt stopped with "no rising crossing" of done; the code pins
  stayed at 0 for the whole transient.
- Cause: ngspice expands $ROOT in an .include line but not in the d_cosim model's path, and a
  d_cosim library that fails to load is only a message, not an error.
- Fix: benches/model_cal.py writes the logic's include into its deck with the path expanded, and
  every run of the model benches fails on "cannot open shared library" or "failed to load".

## F19 — Reset test on the routed netlist: the code read with done
- Seen: the Icarus reset test on the flow's netlist counted 58 failures, every search reading a
  code one too high, while the RTL passed.
- Cause: the testbench read the code in the time step in which done rose. With the kit's
  zero-delay cell models, done rose a few simulation steps ahead of the code's output buffers.
- Fix: the testbench waits 1 ns after done before it reads the code; the RTL and the routed
  netlist both give failures = 0 (benches logic and logic_gates).

## F20 — The logic's power at en low: 12 µW with the clock running
- Seen: the flow bench's power of the routed logic asleep (en low, code held) was 12.43 µW in the
  first attempt and 12.24 µW in the second, against a powered-down budget of 1 µA (1.2 µW) for the
  whole channel.
- Cause: in the first attempt only the search was held while en was low; every flop still took
  the 20 MHz clock. In the second the clock gate took the synchronised en alone, so the
  synchroniser itself and the gate's latch still ran on the free clock, and its tree's buffers
  with them.
- Fix (third attempt): the gate opens on raw en (asynchronously, so the first edge after en rises
  may be short; only the synchroniser's first stage can then be upset, and its second stage
  resolves it), stays open through a reset and for the edge that puts the logic to sleep, and
  the synchroniser runs on the gated clock. While asleep no flop is clocked: 0.354 µW, 0.295 µA
  at 1.2 V (flow bench, slow corner's library at typical activity; the run of this record is
  named in the datasheet).

## F21 — Calibration waited the wake count with en high from the start
- Seen: `signoff sim signoff/rx.toml cal --corner tt` stopped with "no rising crossing of 0.6
  after 200 ns": done never rose inside the bench, on the schematics and on the drawn comparator
  alike, while the Icarus reset test passed.
- Cause: Verilator, which builds the logic for the channel's benches, starts every flop at 0, so
  the en synchroniser read low for its first two edges although en was high from t = 0, and those
  edges loaded the wake count: the search waited 1,024 cycles. Icarus starts at X and its test
  lowers en before it raises it, so it never met the case.
- Fix: the wake count loads while the synchronised en is low except during a reset that finds en
  already high, so a start with en high keeps the count where it stands (0 in the simulator) and
  cal reads 18 cycles again; a reset while en is low still loads it (the Icarus cases of a reset
  while asleep and a release 1 µs after en rises pass).

## F22 — Power-up: the search did not wait for the wake count
- Seen: the powerup bench at tt gave done 18 cycles after en rose, where the wake count asks for
  1,041.
- Cause: with every flop at 0, the reset synchroniser began in reset, but the flop that holds the
  clock gate open (awake) is set by the falling edge of that reset, and there was none. The gate
  stayed shut through the whole powered-down reset, so the count never loaded. Silicon's
  asynchronous set is level-sensitive and would have opened it.
- Fix: the gate's enable takes the synchronised reset as well as awake, so a reset opens the clock
  whatever state the flops start in.

## F23 — Comparator's SR latch metastable in the idle operating point
- Seen: the operating point of every channel bench with cmp_en low drew 47 µA more than the
  transient settles to, and the pdn bench's supply current at t = 0 carried it: the NOR SR latch
  of the comparator sat at q = qb = 0.647 V, both NOR gates conducting.
- Cause: with cmp_en low phi holds both latch nodes in reset, so both set inputs of the SR latch
  are low and the two NOR gates form a symmetric bistable pair; the DC solver lands on its balance
  point, where each gate's stack conducts.
- Fix: MQR (NMOS 1/0.13, gate on en_b) clears q while cmp_en is low, so the idle latch has one
  state (q = 0, cmp = 0) and no current. pdn at tt (build/lead/pdn_tt): 58 nA from vdd at t = 0
  and through the transient, cmp parked at 0; cal at tt (build/lead/cal_tt): residual 1.11 mV in
  18 cycles as before; `signoff run signoff/strongarm.toml` (build/lead/sa1) SIGNOFF PASS with MQR
  drawn.

## F25 — Wake missed at ss_hot: the CM integrator slewed from vss
- Seen: `make wake-corners` at ss_hot: the wake bench's run reached its 60 µs end with vb_bleed
  still 3 % off its awake level (wake not reached; the row asks at most 50 µs); ss_cold read
  47.9 µs, tt 33.1 µs.
- Cause: in power-down NOFX holds the integrator node x at vss, and after en rises x climbs to
  its level (0.24 V at ss_hot) on the loop's own current, about 0.25 µA into 24 pF; the bleeds
  have little authority while NX is off, so the output CM stays only 21 mV below its target and
  the error current stays small (x at 5, 20 and 50 µs: 0.054, 0.136, 0.219 V).
- Fix: the integrator is CX1 alone, 12 pF (CX2 removed, 8,100 µm² less of the bias block): the
  CM loop's unity gain goes from 12-55 kHz to 24-109 kHz with its phase margin still 90-92°
  (bias_loop on the edited cells at the five corners), and the slew doubles. Wake at tt 16.5 µs,
  ss_cold 23.9 µs (build/lead/wake12); cal at tt and ss_hot unchanged (residual 1.13 and
  0.63 mV, 18 cycles, build/lead/cal12). The other corners are in the wake-corners record.

## F26 — Via4 under the MIM capacitors
- Seen: the kit's Magic DRC deck carries MIM.i ("Via4 cannot contact MiM cap bottom plate": no
  Via4 within 0.81 um of a MIM), which the KLayout decks of the sign-off do not check; a KLayout
  count of Via4 near MIM found two cuts under the M_L gate capacitors of the gain stage and two at
  CDUM of the TIA pair, all four blocks otherwise DRC clean.
- Cause: the bottom plates were reached by a via stack at the plate's centre, under the MIM.
- Fix: each bottom-plate stack sits on a Metal5 tab beyond the MIM's edge, 0.855 um from it, as
  the bias block draws its plates from the start; no Via4 is left within 0.81 um of a MIM in any
  leaf. Both configurations sign off again; gn and gp grew by 0.01 fF, pd and in_r are unchanged
  (4.84 and 5.62 fF).

## F27 — Latch-up tie distance in the bias block's NDM row
- Seen: the kit's Magic DRC deck (`drc check`, style drc(full), on build/layout/bias.gds) reports
  LU.b once, on 0.22 um of NDM's diffusion (33 um long, 16 um gates) midway between the two tap
  stripes of row R2; the kit's KLayout deck of the sign-off passes it, because it flags only a
  diffusion that no tap's 20 um reach touches at all, while the rule reads "any portion".
- Cause: NDM's 2 um dummies and their gaps put the row's taps 40.22 um apart.
- Fix: the dummies beside NDM are 1.5 um long; the taps are 39.2 um apart, Magic reports no LU.b
  in any leaf, and `signoff run signoff/bias.toml` signs off again with the outline unchanged.
  Magic's deck still reports two things the kit's KLayout decks do not: MIM.e on a ring round each
  MIM where the capacitor's own TopMetal1 plate crosses the MIM's edge to reach its tab (36 in the
  bias block, 8 in the gain stage, 4 in the TIA pair), and Slt.c on the bias block's TopMetal1
  plates, which the KLayout deck exempts over a MIM. Both are the capacitors' own plates; the
  KLayout decks are the sign-off's judge.

## F28 — The power-down goal named figures the sign-off run does not keep
- Seen: the first whole `signoff run signoff/rx.toml` with every leaf extracted met all 31 rows
  but failed its goals: "this run measured no figure pdn.idd_ua"; the run keeps each row's
  figure as spec.<row>, not the benches' own names.
- Cause: the goal pdn_total_ua was written with the benches' figure names and first judged in a
  whole run here.
- Fix: the goal adds spec.pdn_idd and spec.logic_pdn (0.056 + 0.298 = 0.354 uA at tt in that
  run, against 1 uA).

## F29 — The gain stage's configuration lost the other leaves
- Seen: `signoff run signoff/gain_stage.toml` failed its spec: "unknown subckt ... tia_pair" in
  the sat bench at all three corners.
- Cause: when every leaf came into signoff/rx.toml, the sat deck stopped including the other
  leaves' schematics itself, and the gain stage's configuration, whose library holds only the
  gain stage, was not run again before the commit.
- Fix: signoff/gain_stage.toml includes the other four leaves' schematic netlists, as the other
  leaves' configurations do; it signs off again (DRC, LVS, sat, its fault).

## F30 — Two planted faults no longer reached the extracted channel
- Seen: in the first whole `signoff run signoff/rx.toml` with every leaf extracted after the
  bias block's LU.b fix, the fault dac_half_cell_length passed its row (the half step stayed at
  -0.52 LSB), and servo_inputs_swapped crashed the bias bench ("singular matrix" at the bias
  block's vrep, the operating point not found), which is no catch.
- Cause: both patches changed only the schematic (xschem/offset_dac.sch, xschem/bias.sch). The
  benches now simulate the leaves' extractions, so the DAC's drawn half cell kept its length; and
  the bias block's extraction no longer matched its patched schematic, so its inner nets kept
  Magic's own names and the bench's probes of vrep found a floating node.
- Fix: each patch plants the same slip in the layout script too (MUH's length in
  layout/offset_dac.tcl, PA's and PB's gates in layout/bias.tcl), and its build remakes that GDS.
  On a patched copy LVS still matches, the dac bench gives -1.02 LSB at ss_cold (row dac_half
  missed) and the bias bench gives vtune 9.4 mV at tt (the servo at its rail).

## F31 — The documents allowed a reset release during the wake count within cal_cycles
- Seen: the README (Use) and the datasheet (Timing) let rst_n be released at any time with clk
  running and gave cal_cycles as 18 cycles from the release. In the power-up sequence they
  describe, on the channel with every leaf extracted and the shipped sar_cal (vdd and the 50 uA
  bias ramped from zero in 100 ns with en and rst_n low and clk running, then en raised and rst_n
  released together), done rose 1,041 rising clock edges after the release at tt, ss_hot and
  ss_cold, against the row's 64; with the release 100 cycles after en rose, 941. The search
  itself ended right (code 15, residual 0.7 to 1.2 mV), and a release at least 1,024 cycles after
  en rose gave done on the 18th edge. Both documents also said that a reset with en high from the
  start skips the count; with en high from power-up the count is never loaded, so it starts at a
  random value of at most 1,023, and in four-state simulation the RTL with en tied high and
  rst_n pulsed had not raised done after 3,000 cycles. These runs come with the report of this
  fault; they were not repeated for the fix.
- Cause: the wake count of 1,024 cycles after en rises holds any search that a reset asks for
  during it, as it must (the common-mode loop and the vtune servo take up to about 30 us to
  settle). The cal bench starts from the operating point with en high and the count at zero, and
  the logic test checks the count's length, not the cycles from the release, so neither met the
  case.
- Fix: the documents ask for the release no sooner than the wake count after en rises, say that
  a release during the count is held until it ends (done 18 edges after the count's end, not
  within 64 of the release), and skip the count only for a reset after en has stayed high for a
  whole count. No circuit or logic change.

## F32 — The logic's constraints took the comparator's decision as 5 ns after clk falls
- Seen: flow/constraint.sdc gave cmp an input delay of at most 5.0 ns after the falling clock
  edge, and the flow's setup slack of 19.36 ns rested on it. In the channel's calibration on the
  extracted leaves, cmp changed 6.3 to 9.3 ns after the fall at tt, up to 14.1 ns at ff_hot and
  16.9 ns at ss_hot with mismatch samples, the last bits (inputs a fraction of a step) slowest;
  the crossing-corners record prints strongarm.t_decide_ns from 6.3 to 11.2 ns. Every search
  still decided right, since the logic samples cmp 25 ns after the fall. The calibration figures
  come with the report of this fault; those runs were not repeated for the fix.
- Cause: the input delay was not checked against the comparator's measured decision delay.
- Fix: -max 18.0 ns, 1.1 ns beyond the slowest decision. `signoff sim signoff/rx.toml flow
  --corner tt` on c8333a1 with that change: setup slack 6.36 ns; hold slack (0.131 ns), DRC,
  area, power and power-down current unchanged.
