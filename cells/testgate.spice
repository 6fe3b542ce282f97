* Huitrim test gate

.subckt testgate vdd vss test inp inn sump sumn outp outn atp atn vcm

* test inverter
xmi1 testb test vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmi2 testb test vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input T-switches, p side
* NMOS carries the 0.2 V input, 1.7 kOhm um at ss_cold, so 14u in three fingers keeps the pair near 250 Ohm
xmtp1 inp test midp vss sg13_lv_nmos w=14u l=0.13u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xmtp2 inp testb midp vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmtp3 midp test sump vss sg13_lv_nmos w=14u l=0.13u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xmtp4 midp testb sump vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* middle node to vcm when off, so the pad cannot couple into the summing node
xmtp5 midp testb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input T-switches, n side
xmtn1 inn test midn vss sg13_lv_nmos w=14u l=0.13u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xmtn2 inn testb midn vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmtn3 midn test sumn vss sg13_lv_nmos w=14u l=0.13u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
xmtn4 midn testb sumn vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmtn5 midn testb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output transmission gates
* DC readout into a high-impedance tester, so small devices keep the load on x1 low
xmop1 outp test atp vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmop2 outp testb atp vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon1 outn test atn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmon2 outn testb atn vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* wire load estimate, routes to the pad ring
cwip inp vss 50f
cwin inn vss 50f
cwop atp vss 50f
cwon atn vss 50f
.ends testgate
