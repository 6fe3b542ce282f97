* Huitrim modulator top

.subckt huitrim vdd vss clk inp inn refp refn vcm ibias trim0 trim1 trim2 test atp atn dout

* clock phases and DAC select
xclk vdd vss clk test d db p1 p1d p2 p2d i1 i1d i2 i2d dacp dacn clockgen

* bias
xbias vdd vss ibias ib1 ib2 bias

* first integrator
xint1 vdd vss i1 i1d i2 i2d dacp dacn inp inn refp refn vcm s1p s1n x1p x1n integrator1
xota1 vdd vss s1p s1n x1p x1n ib1 trim0 trim1 trim2 p1 p2 refp vcm ota1

* second integrator
xint2 vdd vss i1 i1d i2 i2d dacp dacn x1p x1n refp refn vcm s2p s2n x2p x2n integrator2
xota2 vdd vss s2p s2n x2p x2n ib2 trim0 trim1 trim2 p1 p2 refp vcm ota2

* quantizer
xcmp vdd vss p1 x2p x2n d db dout comparator

* test access to ota1
xtest vdd vss test inp inn s1p s1n x1p x1n atp atn vcm testgate

* wire load estimate, phases run across the capacitor arrays
cwi1 i1 vss 60f
cwi1d i1d vss 60f
cwi2 i2 vss 60f
cwi2d i2d vss 60f
cwdp dacp vss 60f
cwdn dacn vss 60f
cwp1 p1 vss 40f
cwp2 p2 vss 40f
cwd d vss 20f
cwdb db vss 20f

* wire load estimate, state and summing nets
cwx1p x1p vss 30f
cwx1n x1n vss 30f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
cws1p s1p vss 10f
cws1n s1n vss 10f
cws2p s2p vss 10f
cws2n s2n vss 10f
.ends huitrim
