* Linear stand-ins for the k_eff bench

* Each mirror node has a diode conductance G of 100 uS and a cross conductance k G from
* the other node, with k = k0 + 0.1 code, so the bench must print exactly k0 + 0.1 code.
* The outputs follow the control node, which the bench's servo sets.

.subckt bias vdd vss ibias ib1 ib2
rpin ibias vss 10k
rib1 ib1 vss 10k
rib2 ib2 vss 10k
.ends bias

.subckt ota1 vdd vss inp inn outp outn ibias trim0 trim1 trim2 phi1 phi2 refp vcm
xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.45
bop outp vss v = 1 - v(cmfb)
bon outn vss v = 1 - v(cmfb)
.ends ota1

.subckt ota2 vdd vss inp inn outp outn ibias trim0 trim1 trim2 phi1 phi2 refp vcm
xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.35
bop outp vss v = 1 - v(cmfb)
bon outn vss v = 1 - v(cmfb)
.ends ota2

.subckt half vdd vss mirp mirn trim0 trim1 trim2 k0=0.45
ibiasp vdd mirp 20u
ibiasn vdd mirn 20u
gdiodep mirp vss mirp vss 100u
gdioden mirn vss mirn vss 100u
bcrossp mirp vss i = {k0}*100u*v(mirn) + 0.1*100u*v(mirn)*((v(trim0) > 0.6 ? 1 : 0) + 2*(v(trim1) > 0.6 ? 1 : 0) + 4*(v(trim2) > 0.6 ? 1 : 0))
bcrossn mirn vss i = {k0}*100u*v(mirp) + 0.1*100u*v(mirp)*((v(trim0) > 0.6 ? 1 : 0) + 2*(v(trim1) > 0.6 ? 1 : 0) + 4*(v(trim2) > 0.6 ? 1 : 0))
.ends half
