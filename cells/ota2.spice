* Huitrim second OTA, gain-enhanced current mirror

.subckt ota2 vdd vss inp inn outp outn ibias trim0 trim1 trim2 phi1 phi2 refp vcm

* bias from the ibias pin
xmbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode at the pin, 2.5 uA, gm/ID 13.4 at L 1u, 4u fingers shared with tail and sources
xmtail tail ibias vdd vdd sg13_lv_pmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; 6 fingers of the diode, 15 uA, Vdsat 0.15 V
xmbn biasn ibias vdd vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; about 1 uA into the NMOS bias diode, L 1u like the diode
xmbnd biasn biasn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS bias diode, gm/ID 17, one finger of the bleed
xmcasn casp biasn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode bias leg, same current as the diode
xmcasd casp casp vdd vdd sg13_lv_pmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode in strong inversion, casp sits a cascode Vgs plus 0.3 V below vdd

* input pair
xm1p mirp inp tail tail sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; gm/ID 20, L 0.13u keeps the drain cap on the mirror node small
xm1n mirn inn tail tail sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to xm1p

* mirror diodes
xm3p mirp mirp vss vss sg13_lv_nmos w=1.54u l=0.3u ng=7 as=0.3256p ad=0.3256p ps=4.72u pd=4.72u ; gm/ID 19, L 0.3u for a small mirror node
xm3n mirn mirn vss vss sg13_lv_nmos w=1.54u l=0.3u ng=7 as=0.3256p ad=0.3256p ps=4.72u pd=4.72u ; matched to xm3p

* bleed sinks
* The bleed takes part of the input current past the diode, so the diode conductance
* falls against gm1 and the gain rises without more output current.
xmbleedp mirp biasn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2 fingers of the bias diode, 2.4 uA, L 1u for gm/gds 26
xmbleedn mirn biasn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matched to xmbleedp

* cross-coupled load, fixed part
xmcp mirp mirn vss vss sg13_lv_nmos w=0.44u l=0.3u ng=2 as=0.1496p ad=0.0836p ps=2.24u pd=1.2u ; 2 unit fingers, k 0.3 at code 0
xmcn mirn mirp vss vss sg13_lv_nmos w=0.44u l=0.3u ng=2 as=0.1496p ad=0.0836p ps=2.24u pd=1.2u ; matched to xmcp

* trim array
* Each code step adds one unit finger, about 0.1 of the cross conductance at the latching border.
* The switch sits in the source so that its junctions stay off the mirror node.
xmt0p mirp mirn trim0p vss sg13_lv_nmos w=0.22u l=0.3u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u ; 1 unit finger
xms0p trim0p trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; source switch, L 0.13u, its drop stays below 5 % of the unit Vgs
xmt0n mirn mirp trim0n vss sg13_lv_nmos w=0.22u l=0.3u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xms0n trim0n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1p mirp mirn trim1p vss sg13_lv_nmos w=0.44u l=0.3u ng=2 as=0.1496p ad=0.0836p ps=2.24u pd=1.2u ; 2 unit fingers
xms1p trim1p trim1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source switch, L 0.13u, its drop stays below 5 % of the unit Vgs
xmt1n mirn mirp trim1n vss sg13_lv_nmos w=0.44u l=0.3u ng=2 as=0.1496p ad=0.0836p ps=2.24u pd=1.2u
xms1n trim1n trim1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2p mirp mirn trim2p vss sg13_lv_nmos w=0.88u l=0.3u ng=4 as=0.2332p ad=0.1672p ps=3.44u pd=2.4u ; 4 unit fingers
xms2p trim2p trim2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; source switch, L 0.13u, its drop stays below 5 % of the unit Vgs
xmt2n mirn mirp trim2n vss sg13_lv_nmos w=0.88u l=0.3u ng=4 as=0.2332p ad=0.1672p ps=3.44u pd=2.4u
xms2n trim2n trim2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output sinks
xm5p outp mirp vss vss sg13_lv_nmos w=1.32u l=1u ng=6 as=0.3168p ad=0.2508p ps=4.64u pd=3.6u ; B about 1.0, L 1.0u for gm/gds 31 at Vds 0.3 V
xm5n outn mirn vss vss sg13_lv_nmos w=1.32u l=1u ng=6 as=0.3168p ad=0.2508p ps=4.64u pd=3.6u ; matched to xm5p

* cascoded output sources, gates driven by the CMFB
xm6p srcp cmfb vdd vdd sg13_lv_pmos w=4.8u l=1u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; 1 finger of the ibias diode width, 3 uA at the held code
xm6n srcn cmfb vdd vdd sg13_lv_pmos w=4.8u l=1u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xm7p outp casp srcp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, gm/ID 12.5, lifts the source gds out of the gain
xm7n outn casp srcn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output loads
xclp0 outp vss cap_cmim w=25.8u l=25.8u ; 1 pF a side
xcln0 outn vss cap_cmim w=25.8u l=25.8u

* local phase complements
xmiphi1n phi1b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmiphi1p phi1b phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmiphi2n phi2b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmiphi2p phi2b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switched-capacitor CMFB
* In P2 each refresh capacitor holds ibias against the mean of refp and vcm. In P1 it joins the
* sense capacitor between its output and cmfb, so the outputs settle where cmfb - ibias equals
* the output common mode less 0.3 V.
xcsp outp cmfb cap_cmim w=7u l=7u ; sense
xcrpa refreshp refreshpa cap_cmim w=5u l=5u ; refresh half on refp
xcrpb refreshp refreshpb cap_cmim w=5u l=5u ; refresh half on vcm
xmrbpn refreshp phi2 ibias vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate, ibias sits a PMOS Vgs below vdd
xmrbpp refreshp phi2b ibias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrcpn refreshp phi1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate to the control node
xmrcpp refreshp phi1b cmfb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrap refreshpa phi2 refp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrvp refreshpb phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmropa refreshpa phi1 outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmropb refreshpb phi1 outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcsn outn cmfb cap_cmim w=7u l=7u
xcrna refreshn refreshna cap_cmim w=5u l=5u
xcrnb refreshn refreshnb cap_cmim w=5u l=5u
xmrbnn refreshn phi2 ibias vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrbnp refreshn phi2b ibias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrcnn refreshn phi1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrcnp refreshn phi1b cmfb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmran refreshna phi2 refp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrvn refreshnb phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrona refreshna phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmronb refreshnb phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimates
cwmirp mirp vss 5f
cwmirn mirn vss 5f
cwtail tail vss 5f
cwcmfb cmfb vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
.ends ota2
