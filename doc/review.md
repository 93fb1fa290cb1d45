# Design review: what covers each finding

The findings R1–R11 are those of the design review of the plan (jinpeak-rx design review,
one round, held by reading); the cases S1–S2 are those of the second review of the plan. For
each, the bench, run or test that covers it and its status. "Channel bench" means a deck in
benches/ run by `signoff run signoff/rx.toml` at the corners its rows name; figures quoted
here name their run.

| Finding | Covered by | Status |
|---|---|---|
| R1 triode gate resistor opens at ss_cold | triode branches sized at ss_cold with vtune at 0 V; an rppd RB across each side's triodes bounds R (recorded decision, docs/failures.md F3); bias servo sets vtune from a replica branch. Benches: `ac` at ss_cold (bw, peaking rows), `bias` at every corner (vtune, r_triode stretch rows) | met at every corner on schematics: bw 1147-1674 MHz, peaking at most 0.001 dB (signoff run, 2026-12-24); the stretch row r_triode misses at ss_cold/ss_hot (17.8/13.1 kOhm), bounded by RB as recorded (pending) |
| R2 load current an open-loop difference | slow CM loop on the bleed (bias block, about 22 kHz unity gain, block bench) holding M_L at the replica's density. Benches: `bias` (iml_ratio stretch row, every corner), `ac` (zt), `dac` (dac_step, every corner) | iml_ratio 0.91-0.98 over corners (bias, signoff run); zt 67.9 dBohm at tt; dac_step 4.13-5.76 mV |
| R3 DAC step vs transimpedance range | I_u = 1 uA steered, Zt_diff set near 2.5 kOhm (RF 2.75 kOhm, failures F1). Bench: `dac` at every corner (dac_step row) | dac_step 4.13 (ss_hot) to 5.76 (ff_cold) mV, within 4-6 mV (signoff run); after failure F1 |
| R4 TIA loop could not be probed | tia_pair brings out fb_m/fb_r; rx_channel_core exposes fb_m; `tia_loop` injects voltage and current there with the DC kept (Middlebrook/Tian), every corner (tia_pm row); the combination is tested in tests/test_measure.py on a loop with a known gain | tia_pm 92.7-95.3 deg over corners (signoff run) |
| R5 stale decision, quarter half step | sar_cal.sv: two settle cycles, compare on the falling edge, keep/clear on the next rising edge; the half cell is a steered 0.5 uA. Tests: `logic` bench (Icarus, behavioural channel that settles over 10 ns and a comparator that fires on the falling edge, 27 searches with known offsets including reset held and reset during a search; row logic_reset); `cal` at every corner, 30 samples (offset, cal_cycles rows); `dac` (dac_half row) | logic: 0 failures of 27 searches; cal_cycles 18 in all 155 samples; offset worst 6.90 mV (signoff run) |
| R6 residual budget spent twice | comparator input pair WL >= 30 um^2 behind rppd isolation; its offset from its own block bench (benches/blocks/strongarm.sp over seeds, run by hand: see below); `cal` 30 samples at every corner (offset row) | open: comparator sigma 1.65 mV over 10 samples at tt against the 1.0 mV target (stretch row cmp_sigma, pending); the offset row holds, worst 6.90 mV of 150 samples |
| R7 end codes out of the linear range | `dac` takes the step over codes 8..24 and prints the worst DNL over all 32 codes and monotonicity. The linear output range from a pulse sweep is not built yet (signoff/pending) | dac prints lsb over 8..24, DNL at most 0.018 LSB and monotonic at every corner (signoff run); the pulse-sweep linear range is on pending |
| R8 supply rejection needed matching | `psrr` at the code the search rule finds for each sample, 10 samples at every corner (supply_ripple row); input pair L = 0.25 um; bias lines decoupled to vdd (bias block); the PD capacitor is an ideal 200 fF while the replica's cap_cmim dummy moves with the kit's corners and mismatch | supply_ripple worst -39.1 dB (ss_cold sample 7) against -26 dB (signoff run) |
| R9 TIA peaking and AI lift shared one budget | TIA designed flat (phase margin about 93 deg at every corner in tia_loop); all peaking from the AI. Benches: `tia_loop`, `ac_rload` (bw_ratio row), `ac` (peaking row) | tia_pm 92.7-95.3 deg; bw_ratio 1.64 at tt; peaking at most 0.001 dB (signoff run) |
| R10 noise stretch | `noise` at every corner (noise stretch row) | open: noise 257-304 nA against the 150 nA stretch (signoff run; pending) |
| R11 resistor-loaded reference | `ac_rload` (command bench): rppd loads of equal \|Zt(1 MHz)\| within 0.1 dB, ideal bleed sources of the operating currents, CM loop frozen; prints both versions' currents and output DC | bw_ratio 1.64 at tt: reference 848 MHz with a 219 Ohm rppd, output DC 1.11 V against 0.66 V, input pair 0.74 against 0.64 mA (ac_rload, signoff sim at tt) |
| S1 calibration before the bias loops settle | the datasheet's minimum rst_n low time: 50 us after vdd and ibias are valid (a power-up run from 0 V at tt and ss_cold showed Vdiff within 0.2 mV of its final value 30 us after vdd was valid, and the bias still moving by up to 14 mV at 10 us). Bench `powerup`: vdd and ibias ramp, release at that minimum, offset after full settling (project row powerup_offset, tt and ss_cold) | held for the plan; fixed: powerup_offset 1.06-1.13 mV at tt and ss_cold (signoff run), minimum rst_n low time in the README |
| S2 half-step direction | stated in the contract of offset_dac, sar_cal, the search rule and the benches: half = 1 moves Vdiff down by 1/2 LSB, opposite to an increasing code. Checked by `dac` (project row dac_half), the `logic` bench's case of -2 mV at code 16 (expects 16), tests/test_measure.py (search rule); the model is not built yet | held for the plan as a gap in its words; fixed in the contract and checked: dac_half -0.531 to -0.564 LSB over corners (signoff run); the model's part is on pending |
