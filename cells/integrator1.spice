* Huitrim first integrator network

.subckt integrator1 vdd vss i1 i1d i2 i2d dacp dacn inp inn refp refn vcm sump sumn outp outn

* sampling capacitors, 2.0 pF, a1 = C1s/C1i = 0.15
* MIM top plate (plus) on the summing side, its bottom plate on the driven side
xc1sp tp bp cap_cmim w=36.5u l=36.5u
xc1sn tn bn cap_cmim w=36.5u l=36.5u

* integrating capacitors, 13.3 pF as two 6.65 pF plates
xc1ip1 sumn outp cap_cmim w=66.6u l=66.6u
xc1ip2 sumn outp cap_cmim w=66.6u l=66.6u
xc1in1 sump outn cap_cmim w=66.6u l=66.6u
xc1in2 sump outn cap_cmim w=66.6u l=66.6u

* bottom-plate input switches on i1d, up to 0.3 V at ss_cold, 3.1 kOhm um, so 4u gives 780 Ohm
xms1p inp i1d bp vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms1n inn i1d bn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* top-plate switches to vcm on i1, open first for bottom-plate sampling
xms2p tp i1 vcm vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms2n tn i1 vcm vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* reference switches, 0.4 V at ss_cold is 7.8 kOhm um, so 10u keeps the P2 path under 1.8 kOhm
xms3p bp dacp refp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms4p bp dacn refn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms3n bn dacp refn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms4n bn dacn refp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* summing-node switches on i2; the p-side charge enters the node fed back from outp
xms5p tp i2 sumn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms5n tn i2 sump vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bottom-plate parasitic estimate, about 2 % of the MIM
cpbp bp vss 40f
cpbn bn vss 40f
cpip sumn vss 20f
cpin sump vss 20f
.ends integrator1
