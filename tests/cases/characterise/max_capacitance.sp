* nand3_1 at ss_125C_1v80 into its max_capacitance, every input ramped in 1.5 ns
.lib "$models" ss
.include "$nand3"
.temp 125

vpwr pwr 0 1.8
vh h 0 1.8
vfall fall 0 pwl(0 1.8 100p 1.8 2.6n 0)
vrise rise 0 pwl(0 0 100p 0 2.6n 1.8)
xafall fall h h 0 0 pwr pwr yafall kuslice__nand3_1
xbfall h fall h 0 0 pwr pwr ybfall kuslice__nand3_1
xcfall h h fall 0 0 pwr pwr ycfall kuslice__nand3_1
xarise rise h h 0 0 pwr pwr yarise kuslice__nand3_1
xbrise h rise h 0 0 pwr pwr ybrise kuslice__nand3_1
xcrise h h rise 0 0 pwr pwr ycrise kuslice__nand3_1
cafall yafall 0 $load
cbfall ybfall 0 $load
ccfall ycfall 0 $load
carise yarise 0 $load
cbrise ybrise 0 $load
ccrise ycrise 0 $load

.control
tran 1p 14n 0 1p
meas tran afall_low when v(yafall)=0.36 rise=last
meas tran afall_high when v(yafall)=1.44 rise=last
meas tran bfall_low when v(ybfall)=0.36 rise=last
meas tran bfall_high when v(ybfall)=1.44 rise=last
meas tran cfall_low when v(ycfall)=0.36 rise=last
meas tran cfall_high when v(ycfall)=1.44 rise=last
meas tran arise_low when v(yarise)=0.36 fall=last
meas tran arise_high when v(yarise)=1.44 fall=last
meas tran brise_low when v(ybrise)=0.36 fall=last
meas tran brise_high when v(ybrise)=1.44 fall=last
meas tran crise_low when v(ycrise)=0.36 fall=last
meas tran crise_high when v(ycrise)=1.44 fall=last
let slew_a_fall = afall_high - afall_low
let slew_b_fall = bfall_high - bfall_low
let slew_c_fall = cfall_high - cfall_low
let slew_a_rise = arise_low - arise_high
let slew_b_rise = brise_low - brise_high
let slew_c_rise = crise_low - crise_high
print slew_a_fall
print slew_b_fall
print slew_c_fall
print slew_a_rise
print slew_b_rise
print slew_c_rise
quit
.endc
.end
