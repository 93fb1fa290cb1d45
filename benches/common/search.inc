* Calibration by the logic's search rule (specification, Measurement definitions): for bits
* 4..0 the trial bit is set with the half step on, the sign of the DC differential output is
* decided ideally, and the bit is kept while V(outp) - V(outn) < 0; then the half step is
* turned off at the code found. Leaves the circuit reset at that code, and prints cal_code.
let cal_code = 0
let cal_bit = 16
alterparam half = 1
while cal_bit gt 0.5
  let cal_trial = cal_code + cal_bit
  alterparam code = $&cal_trial
  reset
  op
  let cal_vd = v(outp) - v(outn)
  if cal_vd lt 0
    let cal_code = cal_trial
  end
  let cal_bit = cal_bit / 2
end
alterparam code = $&cal_code
alterparam half = 0
reset
echo "cal_code = $&cal_code"
