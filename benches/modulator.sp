Huitrim modulator, DC input

* include
.include cells/huitrim.spice

* parameters
* trim pins at the nominal held code, which huitrim.deck_bench passes in as code
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param tramp=1u
.param period=200n

* trapezoidal steps at relaxed tolerance
* Trap at trtol 50 needs about half the CPU of gear at the same tolerance. A stall on a clock
* edge moves with any change to the circuit, this deck or the step limit, so run every corner
* again after such a change.
.option method=trap reltol=3e-4 trtol=50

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

.save v(dout) v(clk) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.s2p) v(xdut.s2n) i(vdd)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 59.3u
print length(time)
rusage all

* bitstream and state common modes for huitrim.deck_bench
let x1cm = (v(xdut.x1p)+v(xdut.x1n))/2
let x2cm = (v(xdut.x2p)+v(xdut.x2n))/2
wrdata dout.txt v(dout) v(clk) x1cm x2cm

* power and common modes over the counted window
let supply = -v(vdd)*i(vdd)
let s2cm = (v(xdut.s2p)+v(xdut.s2n))/2
meas tran pavg avg supply from=7.9u to=59.1u
meas tran cm1 avg x1cm from=53u to=59u
meas tran cm2 avg x2cm from=53u to=59u
meas tran cms2 avg s2cm from=53u to=59u
let power_uw = pavg*1e6
let cm1_error_mv = abs(cm1-0.3)*1000
let cm2_error_mv = abs(cm2-0.3)*1000
echo "power_uw = $&power_uw"
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "ota2_input_cm_v = $&cms2"
.endc
.end
