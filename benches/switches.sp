Huitrim switch settling

* include
.include cells/huitrim.spice

* parameters
.param vin=0.16
* trim pins at the nominal held code, which huitrim.deck_bench passes in as code
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param tramp=1u
.param period=200n

* supply and bias
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibb vdd ibias_pad pwl(0 0 {tramp} 10u)

* bias pad, the ESD network of the kit's analog pad (sg13g2_IOPadAnalog)
* The primary diodes clamp the pad to the pad ring rails, and the secondary protection (rppd
* and two diodes) sits in front of the pin. The pad's gate-off clamps conduct only in an ESD
* event, so they are left out.
viovdd iovdd 0 pwl(0 0 {tramp} 3.3)

* pad diodes as their reverse-biased junctions
* Every diode stays reverse biased in operation, so each is its junction capacitance from the
* kit's dantenna and dpantenna models at 0.5 V on the pad and 27 C (primary n 28.9 fF, primary
* p 18.7 fF, secondary n 1.74 fF, secondary p 1.87 fF). Over 0.45 to 0.65 V and -20 to 85 C the
* pad's four move between 91 and 98 fF, under 0.4 % of its load, and the six leak below 0.5 nA,
* 50 ppm of the bias current, so the leakage is left out. The kit's diode instances stopped the
* ss 1.08 V 85 C deck on the first step after a clock edge, and copies of their models without
* the soft breakdown (bv, ibv, nbv) ran on.
cpaddn1 ibias_pad 0 28.9f
cpaddn2 ibias_pad 0 28.9f
cpaddp1 ibias_pad iovdd 18.7f
cpaddp2 ibias_pad iovdd 18.7f
xpadres ibias_pad ibias 0 rppd l=2u w=1u
cpadsn ibias 0 1.74f
cpadsp ibias iovdd 1.87f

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
* The default current tolerance and a 1 ns step limit move the figures by less than 3 ppm.
.option reltol=1e-5 vntol=1e-8

.save v(clk) v(vdd) v(xdut.i1) v(xdut.i2) v(xdut.dacp) v(xdut.dacn) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.x1p) v(xdut.x1n) v(inp_src) v(inn_src) v(vcm_src) v(refp_src) v(refn_src)
+ v(xdut.xint1.tp) v(xdut.xint1.bp) v(xdut.xint1.tn) v(xdut.xint1.bn)
+ v(xdut.xint2.tp) v(xdut.xint2.bp) v(xdut.xint2.tn) v(xdut.xint2.bn) v(xdut.xint2.dp) v(xdut.xint2.dn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Sixteen clock cycles, the last eight judged. These follow start-up closely and hold larger
* x1 steps into C2s than later cycles do.
tran 1n 4.7u
print length(time)

* phases and DAC select
let i1 = v(xdut.i1)
let i2 = v(xdut.i2)
let dacp = v(xdut.dacp)
let dacn = v(xdut.dacn)

* capacitor voltages, plus plate minus minus plate
let c1p = v(xdut.xint1.tp)-v(xdut.xint1.bp)
let c1n = v(xdut.xint1.tn)-v(xdut.xint1.bn)
let c2p = v(xdut.xint2.tp)-v(xdut.xint2.bp)
let c2n = v(xdut.xint2.tn)-v(xdut.xint2.bn)
let cdp = v(xdut.xint2.tp)-v(xdut.xint2.dp)
let cdn = v(xdut.xint2.tn)-v(xdut.xint2.dn)

* sources and the nodes the plates connect to
let inp = v(inp_src)
let inn = v(inn_src)
let vcm = v(vcm_src)
let refp = v(refp_src)
let refn = v(refn_src)
let s1p = v(xdut.s1p)
let s1n = v(xdut.s1n)
let s2p = v(xdut.s2p)
let s2n = v(xdut.s2n)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let b2mid = (v(xdut.xint2.bp)+v(xdut.xint2.bn))/2

* settling is judged from this file by huitrim.switch_bench
wrdata switches.txt i1 i2 dacp dacn c1p c1n c2p c2n cdp cdn inp inn vcm refp refn s1p s1n s2p s2n x1p x1n b2mid
.endc
.end
