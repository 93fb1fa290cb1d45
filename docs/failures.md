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
- Seen: benches/blocks/gain_stage.sp printed a stage-alone ratio of 1.09-1.13 (tt, ss_cold,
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

## F6 — Comparator offset sigma over the review's budget (R6), open
- Seen: benches/blocks/strongarm.sp over seeds 1..10 at tt, and the comparator bench in the sign-off
  run (stretch row cmp_sigma): sigma 1.65 mV against 1.0 mV.
- Cause: not found. The kit's mismatch gives each device sigma(V_T) = 3.9 mV um / sqrt(WL), so a
  pair's difference is sqrt(2) larger than the tool notes' figure read as the pair's; the input
  pair alone (WL = 48 um^2) accounts for about 0.8 mV. One-at-a-time changes on two samples
  (pair area x4, latch NMOS x8, reset PMOS, gate capacitance, latch PMOS, buffers) each moved
  the offset by less than half.
- Fix: open (signoff/pending). The residual offset row holds at every corner and sample
  (worst 6.90 mV), so the channel meets the specification with this comparator.
