kuslice__wgate_1 runt pulse on GCLK
.lib MODELS tt
.include kuslice__wgate_1.spice
.option seed=1
.temp 25

* drive the extracted cell at 1.8 V
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vgate gate 0 pulse(1.8 0 0.5n 50p 50p 10n 20n)
vclk clk 0 pulse(0 1.8 0.5n 50p 50p 1n 20n)
xdut clk gate vgnd vgnd vpwr vpwr gclk kuslice__wgate_1
cload gclk 0 5f

* set the timing and the sweep range
.control
let t0 = 0.5n
let high = 1n
let top = 400p
let bottom = -100p
let pitch = 10p
let low_peak = 0

* sweep delta downwards and keep the lowest edge of each passing run
let final_edge = top + pitch
let peak_edge = top + pitch
let final_run = 1
let peak_run = 1
let delta = top
while delta gt bottom - pitch / 2
  let start = t0 + delta
  let stop = start + 50p + high
  let finish = stop + 10p
  alter @vclk[pulse] = [ 0 1.8 $&start 50p 50p $&high 20n ]
  tran 1p $&finish
  meas tran peak max v(gclk) from=$&start to=$&stop
  meas tran final find v(gclk) at=$&stop
  if final lt 0.9
    if peak gt low_peak
      let low_peak = peak
    end
    if final_run
      let final_edge = delta
    end
  else
    let final_run = 0
  end
  if peak lt 0.18
    if peak_run
      let peak_edge = delta
    end
  else
    let peak_run = 0
  end
  destroy all
  let delta = delta - pitch
end
let sweep_final = final_edge * 1e12
let sweep_peak = peak_edge * 1e12

* bisect each edge inside its sweep step, GCLK ending low first
let criterion = 0
while criterion lt 2
  let hi = final_edge
  if criterion = 1
    let hi = peak_edge
  end
  let lo = hi - pitch
  while hi - lo gt 0.01p
    let delta = (lo + hi) / 2
    let start = t0 + delta
    let stop = start + 50p + high
    let finish = stop + 10p
    alter @vclk[pulse] = [ 0 1.8 $&start 50p 50p $&high 20n ]
    tran 1p $&finish
    meas tran peak max v(gclk) from=$&start to=$&stop
    meas tran final find v(gclk) at=$&stop
    if final lt 0.9
      if peak gt low_peak
        let low_peak = peak
      end
    end
    let pass = final lt 0.9
    if criterion = 1
      let pass = peak lt 0.18
    end
    if pass
      let hi = delta
    else
      let lo = delta
    end
    destroy all
  end
  if criterion = 0
    let final_edge = hi
  else
    let peak_edge = hi
  end
  let criterion = criterion + 1
end

* report in ps and volts
let final_low = final_edge * 1e12
let peak_low = peak_edge * 1e12
let window = peak_low - final_low
echo "sweep_final_low_delta_ps = $&sweep_final"
echo "sweep_peak_low_delta_ps = $&sweep_peak"
echo "final_low_delta_ps = $&final_low"
echo "peak_low_delta_ps = $&peak_low"
echo "runt_window_ps = $&window"
echo "ended_low_peak_v = $&low_peak"
.endc
.end
