* pulse: linear output range of the calibrated channel
.param acsig=0 acvdd=0
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel

* photocurrent pulses out of pd, read through Vpulse
* Steps are 4 dB, and 2 dB from 16 to 100 uA where the output compresses. The channel settles in
* a few ns, well inside the 20 ns between pulses.
Vpulse pd pulse_in DC 0
Ipulse pulse_in 0 PWL(
+ 0 0
+ 20n 0 20.1n 1u 21.1n 1u 21.2n 0
+ 40n 0 40.1n 1.6u 41.1n 1.6u 41.2n 0
+ 60n 0 60.1n 2.5u 61.1n 2.5u 61.2n 0
+ 80n 0 80.1n 4u 81.1n 4u 81.2n 0
+ 100n 0 100.1n 6.3u 101.1n 6.3u 101.2n 0
+ 120n 0 120.1n 10u 121.1n 10u 121.2n 0
+ 140n 0 140.1n 16u 141.1n 16u 141.2n 0
+ 160n 0 160.1n 20u 161.1n 20u 161.2n 0
+ 180n 0 180.1n 25u 181.1n 25u 181.2n 0
+ 200n 0 200.1n 31.5u 201.1n 31.5u 201.2n 0
+ 220n 0 220.1n 40u 221.1n 40u 221.2n 0
+ 240n 0 240.1n 50u 241.1n 50u 241.2n 0
+ 260n 0 260.1n 63u 261.1n 63u 261.2n 0
+ 280n 0 280.1n 80u 281.1n 80u 281.2n 0
+ 300n 0 300.1n 100u 301.1n 100u 301.2n 0
+ 320n 0 320.1n 160u 321.1n 160u 321.2n 0
+ 340n 0 340.1n 250u 341.1n 250u 341.2n 0
+ 360n 0 360.1n 400u 361.1n 400u 361.2n 0 )

.control
set num_threads=1
save outp outn i(vpulse)
.include $ROOT/benches/common/search.inc
tran 0.1n 400n
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
let isig = i(vpulse)
wrdata pulse.dat vdiff isig
.endc
.end
