* tia_loop: phase margin of the main TIA's loop
.param acsig=0 acvdd=0 mode=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc

* loop broken between fb_m and pd, voltage (mode 0) or current (mode 1) injected
Vinj pd fb DC 0 AC {1-mode}
Iinj 0 pd DC 0 AC {mode}
xrx vdd 0 ibias pd fb vcm vcm vtune vtune outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel_core
.control
set num_threads=1
save outp outn pd fb i(vinj)
.include $ROOT/benches/common/search.inc
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 50 1e6 20e9
wrdata tv.dat v(fb) v(pd)

* current injection
alterparam mode = 1
reset
ac dec 50 1e6 20e9
wrdata ti.dat i(vinj)
.endc
.end
