kuslice__latbit_1 setup against Q load
.lib MODELS tt
.include kuslice__latbit_1.spice
.option seed=1
.temp 25

* drive the extracted cell at 1.8 V
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vd d 0 pulse(0 1.8 0.5n 50p 50p 20n 40n)
vgate gate 0 pulse(1.8 0 0.5n 50p 50p 20n 40n)
xdut d gate vgnd vgnd vpwr vpwr q kuslice__latbit_1
cload q 0 1f

* set the timing and the bisection range
.control
let t0 = 0.5n
let settle = 5n
let early = -100p
let late = 1.5n

foreach rising 1 0
  * D rises or falls at t0, and Q must end at the new value
  if $rising eq 1
    set sense = rise
    alter @vd[pulse] = [ 0 1.8 0.5n 50p 50p 20n 40n ]
    let new = 1.8
  else
    set sense = fall
    alter @vd[pulse] = [ 1.8 0 0.5n 50p 50p 20n 40n ]
    let new = 0
  end

  foreach load 1f 10f 30f 60f 100f
    alter cload = $load

    * bisect delta until Q ends at the new value 5 ns after GATE falls
    let lo = early
    let hi = late
    while hi - lo gt 0.1p
      let delta = (lo + hi) / 2
      let fall = t0 + delta
      let stop = fall + 25p + settle
      let finish = stop + 10p
      alter @vgate[pulse] = [ 1.8 0 $&fall 50p 50p 20n 40n ]
      tran 1p $&finish
      meas tran qend find v(q) at=$&stop
      if abs(qend - new) lt 0.9
        let hi = delta
      else
        let lo = delta
      end
      destroy all
    end

    * rerun the last failing delta and sample store_b as GATE closes
    let fall = t0 + lo
    let close = fall + 25p
    let stop = close + settle
    let finish = stop + 10p
    alter @vgate[pulse] = [ 1.8 0 $&fall 50p 50p 20n 40n ]
    tran 1p $&finish
    meas tran store_b_close find v(xdut.store_b) at=$&close
    meas tran q_close find v(q) at=$&close
    meas tran store_b_end find v(xdut.store_b) at=$&stop
    meas tran q_end find v(q) at=$&stop
    let setup = hi * 1e12
    echo "setup_{$sense}_ps_$load = $&setup"
    echo "store_b_close_v_{$sense}_$load = $&store_b_close"
    echo "q_close_v_{$sense}_$load = $&q_close"
    echo "store_b_end_v_{$sense}_$load = $&store_b_end"
    echo "q_end_v_{$sense}_$load = $&q_end"
    destroy all
  end
end
.endc
.end
