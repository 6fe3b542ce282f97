Huitrim integrator settling

* include
.include cells/huitrim.spice

* parameters
* The code, input, cycle count and stretch come from huitrim.settling_bench.
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param tramp=1u
.param period=200n

* supply and bias
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibb vdd ibias_pad pwl(0 0 {tramp} 10u)

* bias pad, the ESD network of the kit's analog pad (sg13g2_IOPadAnalog)
* Its antenna diodes stay reverse biased, so each pair is placed as its junction capacitance
* at that bias (35 um2 a diode, 0.94 and 0.83 fF/um2 at zero bias). The kit's diode models stopped
* the switch deck in its supply ramp at 1.08 V 85 C. The rppd of the secondary protection is kept.
viovdd iovdd 0 pwl(0 0 {tramp} 3.3)
cpaddn ibias_pad 0 56f
cpaddp ibias_pad iovdd 34f
xpadres ibias_pad ibias 0 rppd l=2u w=1u
cpads ibias 0 4f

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
* Every half period is longer than the modulator's by the stretch. Each phase then settles to
* the value that its charge gives, while its first 100 ns follow the edges of a normal cycle.
vclk clk_src 0 pulse(0 {vdd} {tramp+0.5u} 1n 1n {period/2+stretch-1n} {period+2*stretch})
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

* voltage tolerance below the microvolt residuals
.option vntol=1e-8

* stop 20 ns after the last P2 ends
.csparam stop={tramp+0.5u+cycles*(period+2*stretch)+20n}

.save v(xdut.i1) v(xdut.i2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n $&stop
print length(time)

* phases and differential states
let i1 = v(xdut.i1)
let i2 = v(xdut.i2)
let x1 = v(xdut.x1p)-v(xdut.x1n)
let x2 = v(xdut.x2p)-v(xdut.x2n)
wrdata settling.txt i1 i2 x1 x2
rusage all
.endc
.end
