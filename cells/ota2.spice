* Huitrim second OTA, gain-enhanced current mirror

.subckt ota2 vdd vss inp inn outp outn ibias trim0 trim1 trim2 phi1 phi2 refp vcm

* bias from the ibias pin
xmbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode at the pin, 2.5 uA, L 1u, the 4u finger is the unit of every PMOS source
xmtail tail ibias vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 16 fingers of the pin diode, 40 uA, twice the first drawing so that P2 settles at code 3 at ss_cold
xmbn biasn ibias vdd vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 0.4 of the diode into the NMOS bias diode
xmbnd biasn biasn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS bias diode, L 1u
xmcasn casp biasn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS cascode bias leg, one bias diode
xmcasd casp casp vdd vdd sg13_lv_pmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode in strong inversion, casp a cascode Vgs plus 0.3 V below vdd
xmcnb casn ibias vdd vdd sg13_lv_pmos w=3.2u l=1u as=1.088p ad=1.088p ps=7.08u pd=7.08u ; NMOS cascode bias leg, 2 uA
xmcnd casn casn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode in strong inversion, casn a cascode Vgs plus about 0.1 V

* CMFB reference leg
* Two units on each mirror node copy the sink current into the diode of the output sources
* through a cascode like the output ones, so cmref follows the sinks over code and corner.
* The refresh capacitors charge from this leg rather than from ibias, so their kicks never
* reach the tail mirror gate. The MIM capacitor holds cmref through each refresh.
xmrefp refsink mirp vss vss sg13_lv_nmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; 2 units on each mirror node, 4/9 of one sink
xmrefn refsink mirn vss vss sg13_lv_nmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xmrefc cmref casn refsink vss sg13_lv_nmos w=1.76u l=0.3u ng=4 as=0.4664p ad=0.3344p ps=4.76u pd=3.28u ; cascode at the output cascode's density
xmrefd cmref cmref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; diode of the output sources, 4/9 of xm6
* The class-AB pull-up carries part of the output current, so its copy is taken off the leg.
xmrefap cmref abp vdd vdd sg13_lv_pmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 2/3 of an AB finger, 2/9 of one AB mirror
xmrefan cmref abn vdd vdd sg13_lv_pmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcref cmref vdd cap_cmim w=18u l=18u ; 0.5 pF decoupling

* input pair
xm1p mirp inp tail tail sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 2u fingers at the first drawing's density, gm/ID about 12, kept below the mirror gm/ID so that the mirror pole stays above the UGF
xm1n mirn inn tail tail sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matched to xm1p

* mirror diodes
* Diode, cross-coupled, trim and sink devices are all 0.6u/0.3u unit fingers, so the
* trim step and the mirror ratio are finger counts.
xm3p mirp mirp vss vss sg13_lv_nmos w=5.4u l=0.3u ng=9 as=1.116p ad=1.116p ps=9.72u pd=9.72u ; 9 units, 11 uA at code 4
xm3n mirn mirn vss vss sg13_lv_nmos w=5.4u l=0.3u ng=9 as=1.116p ad=1.116p ps=9.72u pd=9.72u ; matched to xm3p

* cross-coupled load, fixed part
xmcp mirp mirn vss vss sg13_lv_nmos w=1.8u l=0.3u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u ; 3 units, two trim steps below ota1, so that held codes up to 5 stay monostable at ss_cold
xmcn mirn mirp vss vss sg13_lv_nmos w=1.8u l=0.3u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u ; matched to xmcp

* trim array, seven equal units a side
* Each unit has its own source switch, so its junctions stay off the mirror node.
xmt1p mirp mirn trim1p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one unit, 0.18 um2 of gate for about 9 % current sigma, 0.1 of k
xms1p trim1p therm1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch, 2u so that its drop stays under 2 % of the unit Vgs
xmt1n mirn mirp trim1n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms1n trim1n therm1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2p mirp mirn trim2p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms2p trim2p therm2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2n mirn mirp trim2n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms2n trim2n therm2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3p mirp mirn trim3p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms3p trim3p therm3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3n mirn mirp trim3n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms3n trim3n therm3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4p mirp mirn trim4p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms4p trim4p therm4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4n mirn mirp trim4n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms4n trim4n therm4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5p mirp mirn trim5p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms5p trim5p therm5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt5n mirn mirp trim5n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms5n trim5n therm5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt6p mirp mirn trim6p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms6p trim6p therm6 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt6n mirn mirp trim6n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms6n trim6n therm6 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt7p mirp mirn trim7p vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms7p trim7p therm7 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt7n mirn mirp trim7n vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms7n trim7n therm7 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* thermometer decoder
* therm1 = trim0 + trim1 + trim2
xmd1n0 nor1 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum gates, the code is static
xmd1n1 nor1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd1n2 nor1 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd1p2 d1a trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1p1 d1b trim1 d1a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1p0 nor1 trim0 d1b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1in therm1 nor1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd1ip therm1 nor1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* therm2 = trim1 + trim2
xmd2n1 nor2 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2n2 nor2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2p2 d2a trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2p1 nor2 trim1 d2a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2in therm2 nor2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd2ip therm2 nor2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* therm3 = trim2 + trim1 trim0
xmd3n2 aoi3 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3n1 aoi3 trim1 d3a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3n0 d3a trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3p1 d3b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3p0 d3b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3p2 aoi3 trim2 d3b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3in therm3 aoi3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3ip therm3 aoi3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* therm4 = trim2
xmd4an ntrim2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd4ap ntrim2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd4in therm4 ntrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd4ip therm4 ntrim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* therm5 = trim2 (trim1 + trim0)
xmd5n2 oai5 trim2 d5a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5n1 d5a trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5n0 d5a trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5p2 oai5 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5p1 d5b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5p0 oai5 trim0 d5b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5in therm5 oai5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5ip therm5 oai5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* therm6 = trim2 trim1
xmd6n2 nand6 trim2 d6a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd6n1 d6a trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd6p2 nand6 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6p1 nand6 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6in therm6 nand6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd6ip therm6 nand6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* therm7 = trim2 trim1 trim0
xmd7n2 nand7 trim2 d7a vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd7n1 d7a trim1 d7b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd7n0 d7b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd7p2 nand7 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7p1 nand7 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7p0 nand7 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7in therm7 nand7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd7ip therm7 nand7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascoded output sinks
xm5p sinkp mirp vss vss sg13_lv_nmos w=5.4u l=0.3u ng=9 as=1.116p ad=1.116p ps=9.72u pd=9.72u ; B = 1, 9 units as the diode
xm4p outp casn sinkp vss sg13_lv_nmos w=3.96u l=0.3u ng=9 as=0.8184p ad=0.8184p ps=8.12u pd=8.12u ; gm/ID 20, holds the sink drain at 0.08 to 0.14 V over the corners
xm5n sinkn mirn vss vss sg13_lv_nmos w=5.4u l=0.3u ng=9 as=1.116p ad=1.116p ps=9.72u pd=9.72u ; matched to xm5p
xm4n outn casn sinkn vss sg13_lv_nmos w=3.96u l=0.3u ng=9 as=0.8184p ad=0.8184p ps=8.12u pd=8.12u

* class-AB pull-up
* Two units on the opposite mirror node drive a PMOS mirror into the source cascode, so
* each output pulls up with the current that the other side's sink pulls down.
xm8p abp mirn vss vss sg13_lv_nmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; 2 units, 2/9 of the sink
xm9dp abp abp vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; PMOS diode, gm/ID 13 at 2 uA, L 0.3u for a mirror pole near 1 GHz
xm9p srcp abp vdd vdd sg13_lv_pmos w=1.8u l=0.3u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u ; 1.5 times the diode
xm8n abn mirp vss vss sg13_lv_nmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xm9dn abn abn vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xm9n srcn abn vdd vdd sg13_lv_pmos w=1.8u l=0.3u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u

* cascoded output sources, gates driven by the CMFB
xm6p srcp cmfb vdd vdd sg13_lv_pmos w=18u l=1u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 9/4 of the reference diode, so the sink current at cmfb = cmref
xm7p outp casp srcp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; cascode, L 0.5u, lifts the source gds out of the gain
xm6n srcn cmfb vdd vdd sg13_lv_pmos w=18u l=1u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
xm7n outn casp srcn vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* output loads
xclp0 outp vss cap_cmim w=28.3u l=28.3u ; 1.2 pF a side, holds the P1 margin at code 5 against the doubled tail
xcln0 outn vss cap_cmim w=28.3u l=28.3u

* local phase complements
xmiphi1n phi1b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmiphi1p phi1b phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmiphi2n phi2b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmiphi2p phi2b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switched-capacitor CMFB
* In P2 each refresh capacitor holds cmref against the mean of refp and vcm. In P1 it joins the
* sense capacitor between its output and cmfb, so the outputs settle where cmfb - cmref equals
* the output common mode less 0.3 V.
xcsp outp cmfb cap_cmim w=7u l=7u ; sense
xcrpa refreshp refreshpa cap_cmim w=5u l=5u ; refresh half on refp
xcrpb refreshp refreshpb cap_cmim w=5u l=5u ; refresh half on vcm
xmrbpn refreshp phi2 cmref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate, cmref sits a PMOS Vgs below vdd
xmrbpp refreshp phi2b cmref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrcpn refreshp phi1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; transmission gate to the control node
xmrcpp refreshp phi1b cmfb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrap refreshpa phi2 refp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrvp refreshpb phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmropa refreshpa phi1 outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmropb refreshpb phi1 outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcsn outn cmfb cap_cmim w=7u l=7u
xcrna refreshn refreshna cap_cmim w=5u l=5u
xcrnb refreshn refreshnb cap_cmim w=5u l=5u
xmrbnn refreshn phi2 cmref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrbnp refreshn phi2b cmref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrcnn refreshn phi1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrcnp refreshn phi1b cmfb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmran refreshna phi2 refp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrvn refreshnb phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrona refreshna phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmronb refreshnb phi1 outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimates
cwmirp mirp vss 8f
cwmirn mirn vss 8f
cwtail tail vss 5f
cwcmfb cmfb vss 10f
cwcmref cmref vss 5f
cwoutp outp vss 20f
cwoutn outn vss 20f
.ends ota2
