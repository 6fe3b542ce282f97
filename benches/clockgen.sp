Huitrim clock generator bench

* timing
.param period=200n start=300n test_rise=1950n stop=2750n
.param cm=0.3 step=20m
.csparam period={period} start={start} test_rise={test_rise} stop={stop}

* supply from zero, clock generator current sensed on its own
vsupply vdd 0 pwl(0 0 100n {vdd})
vsense vdd vdd_clockgen 0

* clock and test pads
vclock clk_source 0 pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
rclock clk_source clk 500
vtest test_source 0 pwl(0 0 {test_rise} 0 {test_rise+1n} {vdd})
rtest test_source test 1k

* Comparator input of 20 mV with signs 1 1 0 0, so d makes every transition
* even with mismatch. Each change lands 10 ns after a falling clock edge.
vinp inp_source 0 pulse({cm-step/2} {cm+step/2} {start-period/2+10n} 1n 1n {2*period-1n} {4*period})
vinn inn_source 0 pulse({cm+step/2} {cm-step/2} {start-period/2+10n} 1n 1n {2*period-1n} {4*period})
rinp inp_source inp 5k
rinn inn_source inn 5k
cinp inp 0 1p
cinn inn 0 1p

xcomparator vdd 0 p1 inp inn d db dout comparator
cdout dout 0 0.5p

xdut vdd_clockgen 0 clk test d db p1 p1d p2 p2d i1 i1d i2 i2d dacp dacn clockgen

* switch gates and the comparator clock
cp1 p1 0 0.2p
cp1d p1d 0 0.2p
cp2 p2 0 0.2p
cp2d p2d 0 0.2p
ci1 i1 0 0.5p
ci1d i1d 0 0.5p
ci2 i2 0 0.5p
ci2d i2d 0 0.5p
cdacp dacp 0 0.5p
cdacn dacn 0 0.5p

.control
set num_threads=1
save v(vdd) v(clk) v(test) v(d) v(db) v(p1) v(p1d) v(p2) v(p2d) v(i1) v(i1d) v(i2) v(i2d) v(dacp) v(dacn) i(vsense)
tran 0.05n $&stop 0 0.5n
if length(time) < 10
  echo "error: transient did not run"
  quit 1
end

let supply = vecmax(v(vdd))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let failed = 0
let v(dac) = v(dacp) + v(dacn)

* Gaps at the 10% points, so each switch is off before the next turns on.
* Delays of the delayed phases at the 50% points. Cycles 2 to 7.
let gap = 1
let delay1_min = 1
let delay1_max = 0
let delay2_min = 1
let delay2_max = 0
let k = 2
repeat 6
  let t_fall = start + (k + 0.5)*period - 2n
  let t_rise = start + (k + 1)*period - 2n

  * P1 family off, P2 family on
  let last_off = 0
  foreach node p1 p1d i1 i1d
    let t = -1
    meas tran t when v($node)=$&low fall=1 td=$&t_fall > /dev/null
    if t < 0
      let failed = failed + 1
    end
    if t > last_off
      let last_off = t
    end
  end
  let first_on = 1
  foreach node p2 p2d i2 i2d
    let t = -1
    meas tran t when v($node)=$&low rise=1 td=$&t_fall > /dev/null
    if t < 0
      let failed = failed + 1
    end
    if t < first_on
      let first_on = t
    end
  end
  if first_on - last_off < gap
    let gap = first_on - last_off
  end

  * P2 family and DAC select off, P1 family on
  let last_off = 0
  foreach node p2 p2d i2 i2d dac
    let t = -1
    meas tran t when v($node)=$&low fall=1 td=$&t_rise > /dev/null
    if t < 0
      let failed = failed + 1
    end
    if t > last_off
      let last_off = t
    end
  end
  let first_on = 1
  foreach node p1 p1d i1 i1d
    let t = -1
    meas tran t when v($node)=$&low rise=1 td=$&t_rise > /dev/null
    if t < 0
      let failed = failed + 1
    end
    if t < first_on
      let first_on = t
    end
  end
  if first_on - last_off < gap
    let gap = first_on - last_off
  end

  * delayed phases after their phases
  let t_p1 = -1
  let t_p1d = -1
  let t_i1 = -1
  let t_i1d = -1
  let t_p2 = -1
  let t_p2d = -1
  let t_i2 = -1
  let t_i2d = -1
  meas tran t_p1 when v(p1)=$&half fall=1 td=$&t_fall > /dev/null
  meas tran t_p1d when v(p1d)=$&half fall=1 td=$&t_fall > /dev/null
  meas tran t_i1 when v(i1)=$&half fall=1 td=$&t_fall > /dev/null
  meas tran t_i1d when v(i1d)=$&half fall=1 td=$&t_fall > /dev/null
  meas tran t_p2 when v(p2)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran t_p2d when v(p2d)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran t_i2 when v(i2)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran t_i2d when v(i2d)=$&half fall=1 td=$&t_rise > /dev/null
  if t_p1 < 0 or t_p1d < 0 or t_i1 < 0 or t_i1d < 0 or t_p2 < 0 or t_p2d < 0 or t_i2 < 0 or t_i2d < 0
    let failed = failed + 1
  end
  foreach delay t_p1d-t_p1 t_i1d-t_i1
    if $delay < delay1_min
      let delay1_min = $delay
    end
    if $delay > delay1_max
      let delay1_max = $delay
    end
  end
  foreach delay t_p2d-t_p2 t_i2d-t_i2
    if $delay < delay2_min
      let delay2_min = $delay
    end
    if $delay > delay2_max
      let delay2_max = $delay
    end
  end
  let k = k + 1
end

* edges 10% to 90% in cycle 4 at every output
let edge = 0
let t_fall = start + 4.5*period - 2n
let t_rise = start + 5*period - 2n
foreach node p1 p1d i1 i1d
  let t_up = -1
  let t_down = -1
  meas tran t_up trig v($node) val=$&low rise=1 td=$&t_rise targ v($node) val=$&high rise=1 td=$&t_rise > /dev/null
  meas tran t_down trig v($node) val=$&high fall=1 td=$&t_fall targ v($node) val=$&low fall=1 td=$&t_fall > /dev/null
  if t_up < 0 or t_down < 0
    let failed = failed + 1
  end
  if t_up > edge
    let edge = t_up
  end
  if t_down > edge
    let edge = t_down
  end
end
foreach node p2 p2d i2 i2d dac
  let t_up = -1
  let t_down = -1
  meas tran t_up trig v($node) val=$&low rise=1 td=$&t_fall targ v($node) val=$&high rise=1 td=$&t_fall > /dev/null
  meas tran t_down trig v($node) val=$&high fall=1 td=$&t_rise targ v($node) val=$&low fall=1 td=$&t_rise > /dev/null
  if t_up < 0 or t_down < 0
    let failed = failed + 1
  end
  if t_up > edge
    let edge = t_up
  end
  if t_down > edge
    let edge = t_down
  end
end

* Glitches: a pulse that passes 20% but not 80% of the supply, or a phase
* that pulses more often than the clock. The window holds six cycles and
* opens in P1, so each P1 output counts one pulse more.
let window = (time gt (start + 2.25*period)) * (time lt (test_rise - 10n))
let points = length(time)
let glitches = 0
foreach node p1 p1d i1 i1d p2 p2d i2 i2d dacp dacn
  let above = (v($node) gt 0.2*supply)*window
  let rises_low = mean(above[1,points-1] - above[0,points-2] gt 0.5)*(points-1)
  let above = (v($node) gt 0.8*supply)*window
  let rises_high = mean(above[1,points-1] - above[0,points-2] gt 0.5)*(points-1)
  let glitches = glitches + abs(rises_low - rises_high)
  let v(rises_$node) = rises_high
end
foreach node p1 p1d i1 i1d
  let glitches = glitches + abs(v(rises_$node) - 7)
end
foreach node p2 p2d i2 i2d
  let glitches = glitches + abs(v(rises_$node) - 6)
end
let glitches = glitches + abs(v(rises_dacp) + v(rises_dacn) - 6)

* gated outputs in test mode
let leak = 0
let leak_from = test_rise + 30n
foreach node i1 i1d i2 i2d dacp dacn
  let level = -1
  meas tran level max v($node) from=$&leak_from to=$&stop > /dev/null
  if level < 0
    let failed = failed + 1
  end
  if level > leak
    let leak = level
  end
end

* clock generator and switch gate power, six cycles
let i_avg = -1
let from = start + 2*period
let to = start + 8*period
meas tran i_avg avg i(vsense) from=$&from to=$&to > /dev/null
let power = i_avg*supply

if failed > 0
  echo "error: a measurement failed"
  quit 1
end
let nonoverlap_ns = gap*1e9
let p1d_delay_min_ns = delay1_min*1e9
let p1d_delay_max_ns = delay1_max*1e9
let p2d_delay_min_ns = delay2_min*1e9
let p2d_delay_max_ns = delay2_max*1e9
let delay_min_ns = p1d_delay_min_ns
if p2d_delay_min_ns < delay_min_ns
  let delay_min_ns = p2d_delay_min_ns
end
let delay_max_ns = p1d_delay_max_ns
if p2d_delay_max_ns > delay_max_ns
  let delay_max_ns = p2d_delay_max_ns
end
let edge_ns = edge*1e9
let test_leak_v = leak
let power_uw = power*1e6
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1d_delay_ns = $&p1d_delay_min_ns"
echo "p2d_delay_ns = $&p2d_delay_min_ns"
echo "delayed_fall_min_ns = $&delay_min_ns"
echo "delayed_fall_max_ns = $&delay_max_ns"
echo "edge_ns = $&edge_ns"
let glitch_count = floor(glitches + 0.5)
echo "glitch_count = $&glitch_count"
echo "test_leak_v = $&test_leak_v"
echo "power_uw = $&power_uw"
.endc
.end
