kuslice__wgate_1 CLK low pulse between two enabled cycles
.include "$header"
.include "$netlist"

* supplies, GATE held high
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vgate gate 0 {vdd}

* CLK rises, stays high until GCLK has settled, then goes low for the width between 50% points
.param ramp=$ramp width=$width high=10n lead=0.2n
.param rise1={lead} fall={lead + ramp + high} rise2={fall + width} stop={rise2 + ramp + high}
vclk clk 0 pwl(0 0 {rise1} 0 {rise1 + ramp} {vdd}
+ {fall} {vdd} {fall + ramp} 0
+ {rise2} 0 {rise2 + ramp} {vdd} 100n {vdd})

* largest GCLK load of the delay table
xdut clk gate vgnd vgnd vpwr vpwr gclk kuslice__wgate_1
cload gclk 0 $load

.tran 2p {stop + 0.1n} 0 2p
.meas tran gclk_high find v(gclk) at={fall}
.meas tran gclk_lowest min v(gclk) from={fall} to={stop}
.meas tran gclk_end find v(gclk) at={stop}
.end
