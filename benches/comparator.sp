Huitrim comparator bench

* timing and input levels
.param period=200n start=300n
.param cm=0.3 small=1m big=20m span=20m
.param ramp_start=2411n ramp_cycles=40
.param ramp_top={ramp_start+ramp_cycles*period}
.param ramp_end={ramp_top+ramp_cycles*period}
.csparam period={period} start={start} span={span}
.csparam ramp_start={ramp_start} ramp_top={ramp_top} ramp_end={ramp_end}

* supply from zero
vsupply vdd 0 pwl(0 0 100n {vdd})

* clock as P1, with an output stage of the clock generator behind it
vclock clk_source 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
rclock clk_source clk 1k

* Differential input: alternating signs at 1 mV for the decision time, then
* at 20 mV for the pad delay and power, then a slow ramp up and down at 1 mV
* a cycle for the trip points. Each step lands 10 ns after a falling clock
* edge, well before the next decision.
vinp inp_source 0 pwl(0 {cm+small/2}
+ 410n {cm+small/2} 411n {cm-small/2} 610n {cm-small/2} 611n {cm+small/2}
+ 810n {cm+small/2} 811n {cm-small/2} 1010n {cm-small/2} 1011n {cm+small/2}
+ 1210n {cm+small/2} 1211n {cm-small/2} 1410n {cm-small/2} 1411n {cm+big/2}
+ 1610n {cm+big/2} 1611n {cm-big/2} 1810n {cm-big/2} 1811n {cm+big/2}
+ 2010n {cm+big/2} 2011n {cm-big/2} 2210n {cm-big/2} 2211n {cm+big/2}
+ 2410n {cm+big/2} {ramp_start} {cm-span/2} {ramp_top} {cm+span/2} {ramp_end} {cm-span/2})
vinn inn_source 0 pwl(0 {cm-small/2}
+ 410n {cm-small/2} 411n {cm+small/2} 610n {cm+small/2} 611n {cm-small/2}
+ 810n {cm-small/2} 811n {cm+small/2} 1010n {cm+small/2} 1011n {cm-small/2}
+ 1210n {cm-small/2} 1211n {cm+small/2} 1410n {cm+small/2} 1411n {cm-big/2}
+ 1610n {cm-big/2} 1611n {cm+big/2} 1810n {cm+big/2} 1811n {cm-big/2}
+ 2010n {cm-big/2} 2011n {cm+big/2} 2210n {cm+big/2} 2211n {cm-big/2}
+ 2410n {cm-big/2} {ramp_start} {cm+span/2} {ramp_top} {cm-span/2} {ramp_end} {cm+span/2})

* second integrator outputs, about 5 kOhm behind 1 pF
rinp inp_source inp 5k
rinn inn_source inn 5k
cinp inp 0 1p
cinn inn 0 1p

xdut vdd 0 clk inp inn d db dout comparator

* next stages: DAC select gates of the clock generator, pad
cd d 0 10f
cdb db 0 10f
cdout dout 0 0.5p

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(inp_source) v(inn_source) v(d) v(db) v(dout)
save v(xdut.set_n) v(xdut.reset_n) i(vsupply)
tran 0.1n $&ramp_end 0 2n
if length(time) < 10
  echo "error: transient did not run"
  quit 1
end

let supply = vecmax(v(vdd))
let half = supply/2
let failed = 0
let v(latch_inputs) = v(xdut.set_n) + v(xdut.reset_n)
let latch_set = 1.5*supply

* Decision time at 1 mV, both signs, cycles 2 to 5. The latch has its input
* once set_n or reset_n falls, and d is valid then unless it still has to
* flip. With mismatch the offset can exceed 1 mV, so d need not flip.
let resolve = 0
let k = 2
repeat 4
  let edge = start + k*period - 5n
  let next_edge = edge + period
  let t_clock = -1
  let t_latch = -1
  let t_d = -1
  let t_db = -1
  meas tran t_clock when v(clk)=$&half rise=1 td=$&edge > /dev/null
  meas tran t_latch when v(latch_inputs)=$&latch_set fall=1 td=$&edge > /dev/null
  meas tran t_d when v(d)=$&half cross=1 td=$&edge > /dev/null
  meas tran t_db when v(db)=$&half cross=1 td=$&edge > /dev/null
  if t_clock < 0 or t_latch < 0 or t_latch > next_edge
    let failed = failed + 1
  end
  let valid = t_latch
  if t_d > valid and t_d < next_edge
    let valid = t_d
  end
  if t_db > valid and t_db < next_edge
    let valid = t_db
  end
  if valid - t_clock > resolve
    let resolve = valid - t_clock
  end
  let k = k + 1
end

* Pad delay at 20 mV, cycles 7 to 10. The decision of cycle 6 can repeat
* the one before it, but each of these flips d.
let dout_delay = 0
let k = 7
repeat 4
  let edge = start + k*period - 5n
  let next_edge = edge + period
  let t_clock = -1
  let t_dout = -1
  meas tran t_clock when v(clk)=$&half rise=1 td=$&edge > /dev/null
  meas tran t_dout when v(dout)=$&half cross=1 td=$&edge > /dev/null
  if t_clock < 0 or t_dout < 0 or t_dout > next_edge
    let failed = failed + 1
  end
  if t_dout - t_clock > dout_delay
    let dout_delay = t_dout - t_clock
  end
  let k = k + 1
end

* supply power over the same four cycles
let i_avg = -1
let from = start + 7*period
let to = start + 11*period
meas tran i_avg avg i(vsupply) from=$&from to=$&to > /dev/null
let power = -i_avg*supply

* Trip points of the slow ramps. The input changes by 1 mV between edges,
* so each trip point is taken half a step before the deciding edge.
let t_up = -1
let t_down = -1
meas tran t_up when v(d)=$&half rise=1 td=$&ramp_start > /dev/null
meas tran t_down when v(d)=$&half fall=1 td=$&ramp_top > /dev/null
if t_up < 0 or t_down < 0
  let failed = failed + 1
end
let sample_up = start + period*floor((t_up - start)/period)
let sample_down = start + period*floor((t_down - start)/period)
let slope = 2*span/(ramp_top - ramp_start)
let trip_up = -span + slope*(sample_up - ramp_start - period/2)
let trip_down = span - slope*(sample_down - ramp_top - period/2)
let offset = (trip_up + trip_down)/2
let hysteresis = trip_up - trip_down

* differential kickback on the inputs during the ramps
let window = time gt (ramp_start + period)
let error = abs((v(inp) - v(inn)) - (v(inp_source) - v(inn_source)))
let kickback = vecmax(error*window)

if failed > 0
  echo "error: a measurement failed"
  quit 1
end
let resolve_ns = resolve*1e9
let dout_delay_ns = dout_delay*1e9
let offset_mv = floor(offset*1e4 + 0.5)/10
let hysteresis_mv = floor(hysteresis*1e4 + 0.5)/10
let kickback_mv = kickback*1e3
let power_uw = power*1e6
echo "resolve_ns = $&resolve_ns"
echo "dout_delay_ns = $&dout_delay_ns"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "kickback_mv = $&kickback_mv"
echo "power_uw = $&power_uw"
.endc
.end
