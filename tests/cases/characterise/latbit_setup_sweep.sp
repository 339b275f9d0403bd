* latbit_1 setup of a rising D, swept in 5 ps steps
.lib "$models" tt
.include "$latbit"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16

* drive the extracted cell at 1.8 V
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vd d 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 1.8 1 1.8)
xdut d gate vgnd vgnd vpwr vpwr q kuslice__latbit_1
cq q 0 1f

.control
let ramp = $ramp
let dmid = 100p + 1.5 * ramp
let d0 = dmid - ramp / 2
let d1 = dmid + ramp / 2
alter @vd[pwl] = [ 0 0 $&d0 0 $&d1 1.8 1 1.8 ]
let worst = -1

* declare every vector before the first run, since destroy all removes those made in a run's plot
let base = 0
let offset = 0
let least = 0
let going = 0
let gmid = 0
let g0 = 0
let g1 = 0
let stop = 0
let at = 0
let base_ps = 0
let least_ps = 0

foreach load $loads
  alter cq = $load

  * reference delay with GATE falling 3 ns after D
  let gmid = dmid + 3n
  let g0 = gmid - ramp / 2
  let g1 = gmid + ramp / 2
  let stop = gmid + ramp + 5n
  alter @vgate[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0 1 0 ]
  tran 5p $&stop 0 5p
  meas tran tq when v(q)=0.9 rise=last
  let base = tq - dmid
  destroy all

  * step the offset down until Q is wrong or late by more than 10%
  let offset = 400p
  let least = 400p
  let going = 1
  while going gt 0
    let gmid = dmid + offset
    let g0 = gmid - ramp / 2
    let g1 = gmid + ramp / 2
    let stop = gmid + ramp + 5n
    let at = stop - 1p
    alter @vgate[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0 1 0 ]
    tran 5p $&stop 0 5p
    meas tran qend find v(q) at=$&at
    let going = 0
    if qend gt 1.62
      meas tran tq when v(q)=0.9 rise=last
      if tq - dmid le 1.1 * base
        let least = offset
        let offset = offset - 5p
        let going = 1
      end
    end
    destroy all
  end
  let least_ps = least * 1e12
  let base_ps = base * 1e12
  echo "base_delay_ps_$load = $&base_ps"
  echo "sweep_setup_ps_$load = $&least_ps"
  if least gt worst
    let worst = least
  end
end
let worst_ps = worst * 1e12
echo "sweep_setup_ps = $&worst_ps"
.endc
.end
