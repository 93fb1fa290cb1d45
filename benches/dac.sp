* dac: offset DAC step at the differential output, DNL and monotonicity over all 32 codes,
* and the sign and size of the half step (row dac_step; design review R3, R7; second review 2)
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half rx_channel
.control
set num_threads=1
save outp outn
echo "code half vdiff" > dac.dat
let k = 0
while k lt 32
  alterparam code = $&k
  reset
  op
  let vd = v(outp) - v(outn)
  echo "$&k 0 $&vd" >> dac.dat
  let k = k + 1
end
alterparam code = 16
alterparam half = 1
reset
op
let vd = v(outp) - v(outn)
echo "16 1 $&vd" >> dac.dat
.endc
.end
