* Hand checks of the kuslice Liberty at tt_025C_1v80
.lib "$models" tt
.include "$nand3"
.include "$ebufn"
.temp 25

* nand3_1 leaking with A=B=C=1
vlpwr lpwr 0 1.8
vlpb lpb 0 1.8
vlin lin 0 1.8
xleak lin lin lin 0 0 lpb lpwr ly kuslice__nand3_1

* One pfet_01v8_hvt of the cell's size, off, with the supply across it
vps ps 0 1.8
xoff 0 ps ps ps sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15

* nand3_1, A falling with B=C=1, into the lightest load of its table
vepwr epwr 0 1.8
vepb epb 0 1.8
veh eh 0 1.8
vea ea 0 pwl(0 1.8 100p 1.8 $energy_end 0)
xenergy ea eh eh 0 0 epb epwr ey kuslice__nand3_1
cey ey 0 $energy_load

* ebufn_2 off, with Z at half the supply through an AC source, for A low and high
vzpwr zpwr 0 1.8
vzte zte 0 1.8
vza1 za1 0 1.8
vzz0 zz0 0 dc 0.9 ac 1
vzz1 zz1 0 dc 0.9 ac 1
xz0 0 zte 0 0 zpwr zpwr zz0 kuslice__ebufn_2
xz1 za1 zte 0 0 zpwr zpwr zz1 kuslice__ebufn_2

* ebufn_2 turning off from Z low: A=0, TE_B rising, Z held at half the supply
vdpwr dpwr 0 1.8
vdte dte 0 pwl(0 0 100p 0 $disable_end 1.8)
vdz dz 0 0.9
xdisable 0 dte 0 0 dpwr dpwr dz kuslice__ebufn_2

.control
op
let leak_kit = 1.8 * (-i(vlpwr) - i(vlpb) - i(vlin))
print leak_kit
option gmin=1e-15
op
let leak_fine = 1.8 * (-i(vlpwr) - i(vlpb) - i(vlin))
let ioff = -i(vps)
print leak_fine
print ioff
ac lin 1 1e6 1e6
let cz0 = abs(imag(i(vzz0))) / 6.283185307e6
let cz1 = abs(imag(i(vzz1))) / 6.283185307e6
print cz0
print cz1
tran 1p 2n 0 1p
meas tran qpwr integ i(vepwr) from=0 to=2n
meas tran qpb integ i(vepb) from=0 to=2n
meas tran ystart find v(ey) at=50p
meas tran yend find v(ey) at=2n
meas tran iheld find i(vdz) at=50p
let tenth = 0.1 * iheld
meas tran toff when i(vdz)=$&tenth cross=last
print qpwr
print qpb
print ystart
print yend
print iheld
print toff
quit
.endc
.end
