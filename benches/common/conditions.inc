* supply, bias current, photodiode and output loads around one rx_channel
* The deck sets acvdd (volts of AC on vdd) and acsig (amperes of AC signal drawn out of pd).
Vdd vdd 0 DC {vdd} AC {acvdd}
Ibias vdd ibias DC {ibias}
.param en_on=1
Ven en 0 DC {vdd*en_on}
Cpd pd 0 200f
Idark pd 0 DC {idark}
Isig pd 0 DC 0 AC {acsig}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
