* bench conditions, logic outputs as ideal sources, comparator idle as after calibration
.include $ROOT/benches/common/conditions.inc
* Code and half are parameters so that the search can alter them.
.param code=16 half=0
Vclk clk 0 DC 0
Vcmpen cmp_en 0 DC 0
Vc4 c4 0 DC {vdd*(floor(code/16)-2*floor(code/32))}
Vc3 c3 0 DC {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 c2 0 DC {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 DC {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 DC {vdd*(code-2*floor(code/2))}
Vhalf half 0 DC {vdd*half}
