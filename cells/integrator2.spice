* Huitrim second integrator network

.subckt integrator2 vdd vss i1 i1d i2 i2d dacp dacn x1p x1n refp refn vcm sump sumn outp outn

* sampling capacitors, 0.83 pF, c1 = C2s/C2i
* MIM top plate (plus) on the summing side, its bottom plate on the driven side
xc2sp tp bp cap_cmim w=23.5u l=23.5u
xc2sn tn bn cap_cmim w=23.5u l=23.5u

* DAC capacitors, 0.25 pF, a2 = C2d/C2i
xc2dp tp dp cap_cmim w=12.9u l=12.9u
xc2dn tn dn cap_cmim w=12.9u l=12.9u

* integrating capacitors, 1.0 pF
xc2ip sumn outp cap_cmim w=25.8u l=25.8u
xc2in sump outn cap_cmim w=25.8u l=25.8u

* x1 sampling switches on i1d, x1 reaches 0.38 V, about 1.8 kOhm at 4u
* x1 still moves late in P1, so the lag of this path sets its settling error
xms1p x1p i1d bp vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms1n x1n i1d bn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bottom plates shorted on i2d instead of tied to vcm
* x1 sits at 0.3 V common mode, so a return to vcm would push common-mode charge into ota2 and pull its inputs near 0.12 V
xms6 bp i2d bn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* DAC bottom plates to vcm on i1d, to a reference on P2D by the decision
xmd1p dp i1d vcm vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd1n dn i1d vcm vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd2p dp dacp refp vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmd3p dp dacn refn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd2n dn dacp refn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd3n dn dacn refp vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* top-plate switches to vcm on i1
xms2p tp i1 vcm vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms2n tn i1 vcm vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* summing-node switches on i2
xms5p tp i2 sumn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms5n tn i2 sump vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bottom-plate parasitic estimate
cpbp bp vss 20f
cpbn bn vss 20f
cpdp dp vss 6f
cpdn dn vss 6f
cpip sumn vss 10f
cpin sump vss 10f
.ends integrator2
