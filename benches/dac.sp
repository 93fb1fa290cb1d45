* dac: offset DAC transfer at the differential output, all 32 codes and the half step
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn

* every code, half step off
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

* half step at code 16
alterparam code = 16
alterparam half = 1
reset
op
let vd = v(outp) - v(outn)
echo "16 1 $&vd" >> dac.dat
.endc
.end
