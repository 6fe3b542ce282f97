Huitrim switch settling

* include
.include cells/huitrim.spice

* parameters
.param vin=0.16
* held code of the nominal sample, as the trim bench chooses it at tt
.param code=5
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param tramp=1u
.param period=200n

* supply and bias
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibb vdd ibias_pad pwl(0 0 {tramp} 10u)

* bias pad with its ESD series resistor
* The resistor keeps the current source off the diode node, where ngspice stalled at a P2 edge.
rbias ibias_pad ibias 1k

* references through their source impedance
vrp refp_src 0 pwl(0 0 {tramp} 0.4)
vrn refn_src 0 0
vcm vcm_src 0 pwl(0 0 {tramp} 0.2)
rrp refp_src refp 50
rrn refn_src refn 50
rcm vcm_src vcm 50

* differential DC input around vcm
vinp inp_src 0 pwl(0 0 {tramp} {0.2+vin/2})
vinn inn_src 0 pwl(0 0 {tramp} {0.2-vin/2})
rip inp_src inp 500
rin inn_src inn 500

* clock from a pad driver, started after the supply ramp
vclk clk_src 0 pulse(0 {vdd} {tramp+0.5u} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* static pins
vt0 trim0_src 0 pwl(0 0 {tramp} {vdd*bit0})
vt1 trim1_src 0 pwl(0 0 {tramp} {vdd*bit1})
vt2 trim2_src 0 pwl(0 0 {tramp} {vdd*bit2})
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k
rtest test 0 1k

* pad loads
cibias ibias_pad 0 1p
cdout dout 0 0.5p
catp atp 0 2p
catn atn 0 2p

* modulator
xdut vdd 0 clk inp inn refp refn vcm ibias trim0 trim1 trim2 test atp atn dout huitrim

* tighter tolerance, the residue sits near 100 ppm of a 0.1 V step
.option reltol=1e-5 vntol=1e-8 abstol=1e-13

.save v(clk) v(vdd) v(xdut.i1) v(xdut.i2) v(xdut.dacp) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.x1p) v(xdut.x1n) v(inp_src) v(inn_src) v(vcm_src) v(refp_src) v(refn_src)
+ v(xdut.xint1.tp) v(xdut.xint1.bp) v(xdut.xint1.tn) v(xdut.xint1.bn)
+ v(xdut.xint2.tp) v(xdut.xint2.bp) v(xdut.xint2.tn) v(xdut.xint2.bn) v(xdut.xint2.dp) v(xdut.xint2.dn)

.control
set num_threads=1
tran 0.2n 6.3u

* phase ends around 5.5 us, read 2 ns before the first switch starts to open
let level = 0.9*v(vdd)[length(v(vdd))-1]
meas tran t_p1 when v(xdut.i1)=level fall=1 td=5.5u
let t_p1_before = t_p1 - 150n
meas tran t_p2_before when v(xdut.i2)=level fall=1 td=$&t_p1_before
meas tran t_p2 when v(xdut.i2)=level fall=1 td=$&t_p1
let t_a = t_p2_before - 2n
let t_b = t_p1 - 2n
let t_c = t_p2 - 2n
meas tran d_c find v(xdut.dacp) at=t_c

* capacitor voltages, plus plate minus minus plate
let c1p = v(xdut.xint1.tp)-v(xdut.xint1.bp)
let c1n = v(xdut.xint1.tn)-v(xdut.xint1.bn)
let c2p = v(xdut.xint2.tp)-v(xdut.xint2.bp)
let c2n = v(xdut.xint2.tn)-v(xdut.xint2.bn)
let cdp = v(xdut.xint2.tp)-v(xdut.xint2.dp)
let cdn = v(xdut.xint2.tn)-v(xdut.xint2.dn)

* targets while each path is closed
let refp_sel = v(refp_src)
let refn_sel = v(refn_src)
if d_c < level/2
  let refp_sel = v(refn_src)
  let refn_sel = v(refp_src)
end
let c1p_p1 = v(vcm_src)-v(inp_src)
let c1n_p1 = v(vcm_src)-v(inn_src)
let c1p_p2 = v(xdut.s1n)-refp_sel
let c1n_p2 = v(xdut.s1p)-refn_sel
let c2p_p1 = v(vcm_src)-v(xdut.x1p)
let c2n_p1 = v(vcm_src)-v(xdut.x1n)
let c2p_p2 = v(xdut.s2n)-(v(xdut.xint2.bp)+v(xdut.xint2.bn))/2
let c2n_p2 = v(xdut.s2p)-(v(xdut.xint2.bp)+v(xdut.xint2.bn))/2
let cdp_p2 = v(xdut.s2n)-refp_sel
let cdn_p2 = v(xdut.s2p)-refn_sel

* error over step, floored at 50 mV so a near-zero step cannot inflate it
let worst = 0
foreach cap c1p c1n c2p c2n
  meas tran va find $cap at=t_a
  meas tran vb find $cap at=t_b
  meas tran vc find $cap at=t_c
  meas tran tb find {$cap}_p1 at=t_b
  meas tran tc find {$cap}_p2 at=t_c
  let s1 = abs(tb-va)
  let s2 = abs(tc-vb)
  if s1 < 0.05
    let s1 = 0.05
  end
  if s2 < 0.05
    let s2 = 0.05
  end
  let e1 = abs(vb-tb)/s1*1e6
  let e2 = abs(vc-tc)/s2*1e6
  echo "settle_{$cap}_p1_ppm = $&e1"
  echo "settle_{$cap}_p2_ppm = $&e2"
  if e1 > worst
    let worst = e1
  end
  if e2 > worst
    let worst = e2
  end
end
foreach cap cdp cdn
  meas tran va find $cap at=t_a
  meas tran vb find $cap at=t_b
  meas tran vc find $cap at=t_c
  meas tran tc find {$cap}_p2 at=t_c
  let s1 = abs(va)
  let s2 = abs(tc-vb)
  if s1 < 0.05
    let s1 = 0.05
  end
  if s2 < 0.05
    let s2 = 0.05
  end
  let e1 = abs(vb)/s1*1e6
  let e2 = abs(vc-tc)/s2*1e6
  echo "settle_{$cap}_p1_ppm = $&e1"
  echo "settle_{$cap}_p2_ppm = $&e2"
  if e1 > worst
    let worst = e1
  end
  if e2 > worst
    let worst = e2
  end
end
echo "settle_ppm = $&worst"
.endc
.end
