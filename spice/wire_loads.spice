* wire_loads: estimated wiring capacitance of rx_channel's nets, one capacitor to vss a net

* floorplan (um, lower-left origin)
*   tia_pair    40 x 27    at x   5..45,  y 170..197
*   offset_dac  35 x 25    at x   5..40,  y 135..160
*   gain_stage  60 x 45    at x  55..115, y 155..200
*   strongarm   40 x 35    at x 125..165, y 160..195
*   bias       190 x 125   at x   0..190, y   0..125
* outlines are device areas, with MOS and rppd tripled for wells, ties and local wiring and
* cap_cmim given a 1.2 um border
* in bias the two 90 x 90 um integrator capacitors lie low, with the mirrors at x 0..60, the
* common-mode loop at x 60..120 and the servo at x 120..190 along its top edge
* pd, code and half enter on the left edge, outp and outn on the right (x 190), clk, cmp_en and
* cmp on the top edge above strongarm

* runs are Manhattan from port to port, plus their way to the devices inside the other block
* every run is minimum-width Metal2 over substrate at 73 aF/um: 0.20 um wide (WMIN in
* sg13g2_typ.itf) at 18.18 aF/um2 and 34.80 aF/um of fringe on each edge, Magic's nominal rules
* Metal3 would give 65 aF/um; coupling to neighbouring lines is left out
.subckt wire_loads pd fb_m in_r tia_m tia_r outp outn vcm vtune vb_bleed vbp_tia vb_dac code4 code3 code2 code1 code0 half clk cmp_en cmp vss
Cpd       pd       vss 2.6f  $ 35 um: pd pin to the main TIA input 10, DAC idac_m up to it 25
Cfb_m     fb_m     vss 0.7f  $ 10 um: RF end to the main TIA input inside tia_pair
Cin_r     in_r     vss 2.2f  $ 30 um: DAC idac_r up to the replica input 20, to its dummy and RF 10
Ctia_m    tia_m    vss 1.8f  $ 25 um: gap to gain_stage 10, drains and RF inside tia_pair 15
Ctia_r    tia_r    vss 1.8f  $ 25 um: as tia_m
Coutp     outp     vss 5.9f  $ 80 um: gain_stage edge past strongarm to the pin 75, its RIP 5
Coutn     outn     vss 5.9f  $ 80 um: as outp
Cvcm      vcm      vss 2.9f  $ 40 um: gain_stage down to bias 30, to MCA's gate 10
Cvtune    vtune    vss 5.5f  $ 75 um: servo at x 130 to the gain stage at x 100, 30 + 30; OTA and CT 15
Cvb_bleed vb_bleed vss 3.3f  $ 45 um: bias up to gain_stage 30, MBD, NR and CB 15
Cvbp_tia  vbp_tia  vss 7.3f  $ 100 um: around the DAC to tia_pair 82, both TIA loads 18
Cvb_dac   vb_dac   vss 13.2f $ 180 um: up to the DAC 10, its 32 unit gates 40, servo tail PT in bias 130
Ccode4    code4    vss 2.2f  $ 30 um: pin to the DAC 5, inverter and switch gates 25
Ccode3    code3    vss 2.2f  $ 30 um: as code4
Ccode2    code2    vss 2.2f  $ 30 um: as code4
Ccode1    code1    vss 2.2f  $ 30 um: as code4
Ccode0    code0    vss 2.2f  $ 30 um: as code4
Chalf     half     vss 2.2f  $ 30 um: as code4
Cclk      clk      vss 2.2f  $ 30 um: top-edge pin to strongarm 10, clock gate 20
Ccmp_en   cmp_en   vss 2.2f  $ 30 um: as clk
Ccmp      cmp      vss 2.2f  $ 30 um: output buffer to the top-edge pin
.ends wire_loads

* inside the gain stage, for benches that keep its schematic
.subckt wire_loads_gain_stage tia_m tia_r outp outn vcm vtune vb_bleed vss
Cgs_inp      tia_m    vss 2.2f  $ 30 um: inp to the interleaved MIN_P gates
Cgs_inn      tia_r    vss 2.2f  $ 30 um: as inp
Cgs_outp     outp     vss 4.4f  $ 60 um: MIN, M_L and bleed drains, triode well sources, RB, RS
Cgs_outn     outn     vss 4.4f  $ 60 um: as outp
Cgs_vcm      vcm      vss 1.1f  $ 15 um: the RS pair's joint to the port
Cgs_vtune    vtune    vss 4.4f  $ 60 um: gates of the triode branches of both sides, each in its own well
Cgs_vb_bleed vb_bleed vss 2.2f  $ 30 um: gates of both bleeds
.ends wire_loads_gain_stage

* triode wells to the substrate
* neither the MOS model, whose bulk is the well, nor Magic's extraction carries this junction,
* so it stays on the outputs on schematics and on the extracted stage alike
.subckt triode_wells outp outn vss
Cwell_p outp vss 49f  $ six wells of 111.6 um2 and 113 um edge, ddnwpsub (the nearest junction) at 0.6 V
Cwell_n outn vss 49f  $ as Cwell_p
.ends triode_wells
