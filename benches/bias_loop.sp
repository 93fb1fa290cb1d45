* bias_loop: phase margins of the bias block's two loops in the calibrated channel (rows cm_pm, servo_pm)
* The common-mode loop is broken between the gain stage's sense node vcm and the bias block's
* input vcm_in, the vtune servo between its output vtune (with the triodes, CT and the wire on
* it) and the replica triode's gate vtune_fb; the other loop stays closed. Each series source
* is 0 V at DC, so the operating point is the channel's. Per loop, a series voltage injection
* and a shunt current injection (Middlebrook, Tian); the forward side's share of the injected
* current is read through its own 0 V source, since that side is a bare gate and the return
* side takes nearly all of it.
.param acsig=0 acvdd=0 cmv=0 cmi=0 tnv=0 tni=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc

* common-mode loop
Vcmv cmx vcm DC 0 AC {cmv}
Icmi 0 cmx DC 0 AC {cmi}
Vcmf cmx vcm_in DC 0

* vtune servo
Vtnv tnx vtune DC 0 AC {tnv}
Itni 0 tnx DC 0 AC {tni}
Vtnf tnx vtune_fb DC 0

xrx vdd 0 ibias pd pd vcm_in vcm vtune_fb vtune outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half rx_channel_core
.control
set num_threads=1
save outp outn vcm vcm_in vtune vtune_fb xrx.vb_bleed i(vcmv) i(vcmf) i(vtnv) i(vtnf)
.include $ROOT/benches/common/search.inc
set wr_singlescale
set wr_vecnames

* operating point: a railed servo shows here, and its loop then has no crossover
op
let vtune = v(vtune)
let vcm = v(vcm)
let vb_bleed = v(xrx.vb_bleed)
let vout_cm = (v(outp) + v(outn)) / 2
echo "vtune = $&vtune"
echo "vcm = $&vcm"
echo "vb_bleed = $&vb_bleed"
echo "vout_cm = $&vout_cm"

alterparam cmv = 1
reset
ac dec 20 0.01 1e9
wrdata cmv.dat v(vcm) v(vcm_in)
alterparam cmv = 0
alterparam cmi = 1
reset
ac dec 20 0.01 1e9
wrdata cmi.dat i(vcmv) i(vcmf)
alterparam cmi = 0

alterparam tnv = 1
reset
ac dec 20 0.01 1e9
wrdata tnv.dat v(vtune) v(vtune_fb)
alterparam tnv = 0
alterparam tni = 1
reset
ac dec 20 0.01 1e9
wrdata tni.dat i(vtnv) i(vtnf)
.endc
.end
