* Bench conditions of the specification (Bench conditions) around one rx_channel instance
* that the deck adds: the supply (with .param acvdd volts of AC on it), the photodiode
* (200 fF to vss, its dark current and the signal source, both drawing current out of pd;
* .param acsig amperes of AC signal), the 50 uA bias current from vdd into ibias, and
* 250 fF on each output.
Vdd vdd 0 DC {vdd} AC {acvdd}
Ibias vdd ibias DC {ibias}
Cpd pd 0 200f
Idark pd 0 DC {idark}
Isig pd 0 DC 0 AC {acsig}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
