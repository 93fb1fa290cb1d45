* bias_loop: phase margins of the common-mode loop and the vtune servo in the calibrated channel
.param acsig=0 acvdd=0 cmv=0 cmi=0 tnv=0 tni=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc

* common-mode loop, broken between vcm and vcm_in
* The forward side is a bare gate and the return side takes nearly all of the injected current,
* so the forward share is read through its own 0 V source.
Vcmv cmx vcm DC 0 AC {cmv}
Icmi 0 cmx DC 0 AC {cmi}
Vcmf cmx vcm_in DC 0

* vtune servo, broken between vtune and the replica triode's gate vtune_fb
Vtnv tnx vtune DC 0 AC {tnv}
Itni 0 tnx DC 0 AC {tni}
Vtnf tnx vtune_fb DC 0

xrx vdd 0 ibias pd pd vcm_in vcm vtune_fb vtune outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel_core
.control
set num_threads=1
save outp outn vcm vcm_in vtune vtune_fb xrx.vb_bleed i(vcmv) i(vcmf) i(vtnv) i(vtnf)
.include $ROOT/benches/common/search.inc
set wr_singlescale
set wr_vecnames

* operating point
* A railed servo shows here first, and its loop then has no crossover.
op
let vtune = v(vtune)
let vcm = v(vcm)
let vb_bleed = v(xrx.vb_bleed)
let vout_cm = (v(outp) + v(outn)) / 2
echo "vtune = $&vtune"
echo "vcm = $&vcm"
echo "vb_bleed = $&vb_bleed"
echo "vout_cm = $&vout_cm"

* common-mode loop, voltage then current injection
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

* vtune servo, voltage then current injection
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
