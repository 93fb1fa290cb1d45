* wire_loads: estimated wiring capacitance of rx_channel's nets, one capacitor to vss a net

* floorplan (um, lower-left origin), each leaf at its drawn outline (make layout; the README
* gives them), unrotated, with 3 to 9 um between blocks for the routes:
*   bias        155.9 x 97.3  at x   0..155.9, y   0..97.3   its pins on its top edge
*   offset_dac   29.6 x 24.8  at x   8..37.6,  y 101..125.8  code and half on its left edge,
*                                                            idac_m and idac_r on its top
*   tia_pair     33.0 x 32.5  at x   8..41,    y 129..161.5  pd, fb_m, in_r, vbp_tia on its left
*                                                            edge, tia_m and tia_r on its right
*   gain_stage   55.5 x 50.3  at x  50..105.5, y 120..170.3  its inputs level with tia_m
*   strongarm    37.3 x 34.2  at x 112..149.3, y 141..175.2  inputs on its left edge, clk,
*                                                            cmp_en, cmp on its top
*   channel     157.9 x 177   0.028 mm2; pd, code and half on its left edge, outp, outn, clk,
*                             cmp_en and cmp on its top edge
* each leaf's own wiring comes from its extraction; these are only the routes between blocks,
* from a block's pin (on its edge, or the gain stage's, which lie inside it) to the next
* Manhattan, no detour; en (static) and ibias (2 um from the bias block's corner) are left out

* every run is minimum-width Metal2 over substrate at 73 aF/um: 0.20 um wide (WMIN in
* sg13g2_typ.itf) at 18.18 aF/um2 and 34.80 aF/um of fringe on each edge, Magic's nominal rules
* Metal3 would give 65 aF/um; coupling to neighbouring lines is left out
.subckt wire_loads pd fb_m in_r tia_m tia_r outp outn vcm vtune vb_bleed vbp_tia vb_dac code4 code3 code2 code1 code0 half clk cmp_en cmp vss
Cpd       pd       vss 4.0f  $ 55 um: pin 8, idac_m up and along tia_pair's bottom to its left edge 44, to fb_m 3
Cfb_m     fb_m     vss 0.2f  $ 3 um: the joint of fb_m to pd on tia_pair's left edge
Cin_r     in_r     vss 1.8f  $ 25 um: idac_r up to tia_pair's left edge
Ctia_m    tia_m    vss 2.6f  $ 36 um: tia_pair's right edge to the gain stage's input pair
Ctia_r    tia_r    vss 3.2f  $ 44 um: as tia_m, 8 um down to inn
Coutp     outp     vss 4.3f  $ 59 um: the gain stage's trunk to strongarm's inp 29, up to the top-edge pin 30
Coutn     outn     vss 5.1f  $ 70 um: to strongarm's inn 40, up to the top-edge pin 30
Cvcm      vcm      vss 2.0f  $ 27 um: the gain stage's RS joint down to the bias block's pin
Cvtune    vtune    vss 8.3f  $ 114 um: bias pin up 46 and left 40 to the gain stage's edge; jumper to vtune_fb 28
Cvb_bleed vb_bleed vss 5.7f  $ 78 um: bias pin up past the gain stage's rows to its bleed gates
Cvbp_tia  vbp_tia  vss 13.4f $ 184 um: bias pin at x 136 along the bias block's top to x 6, up to tia_pair
Cvb_dac   vb_dac   vss 7.4f  $ 102 um: bias pin at x 110 along the bias block's top to the DAC
Ccode4    code4    vss 0.6f  $ 8 um: channel edge to the DAC's left edge
Ccode3    code3    vss 0.6f  $ 8 um: as code4
Ccode2    code2    vss 0.6f  $ 8 um: as code4
Ccode1    code1    vss 0.6f  $ 8 um: as code4
Ccode0    code0    vss 0.6f  $ 8 um: as code4
Chalf     half     vss 0.6f  $ 8 um: as code4
Cclk      clk      vss 0.2f  $ 2 um: strongarm's top edge to the channel's
Ccmp_en   cmp_en   vss 0.2f  $ 2 um: as clk
Ccmp      cmp      vss 0.2f  $ 2 um: as clk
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
* the bias block has two more wells on signal nets, inside it where no port reaches: PA/PB's
* on tl (222.4 um2, 63.1 um of edge: ~32 fF at its 1.03 V) and MT's on vrep (70.7 um2, 34.6 um:
* ~16 fF at 0.79 V), ddnwpsub as below; they are not carried: bias_loop with both added to a copy
* of the extracted block at tt, ss_hot and ff_cold moved servo_pm and cm_pm by less than 0.01 deg
* (bias_loop run by hand on copies of the channel's cells, 2026-12-24, at 63ea0bf)
.subckt triode_wells outp outn vss
Cwell_p outp vss 49f  $ six wells of 111.6 um2 and 113 um edge, ddnwpsub (the nearest junction) at 0.6 V
Cwell_n outn vss 49f  $ as Cwell_p
.ends triode_wells
