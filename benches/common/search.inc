* calibration by the search rule, decided ideally
* Bits 4..0 are tried with the half step on and kept while V(outp) - V(outn) < 0. The circuit is
* left reset at the code found, with the half step off.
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
