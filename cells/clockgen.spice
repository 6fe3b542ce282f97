* Huitrim clock generator

* gates
.subckt clockgen_inv vdd vss a y wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends

.subckt clockgen_nand2 vdd vss a b y wn=1u wp=1u
xmna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends

.subckt clockgen_nand3 vdd vss a b c y wn=1.5u wp=1u
xmna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xmnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xmnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xmpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends

.subckt clockgen vdd vss clk test d db p1 p1d p2 p2d i1 i1d i2 i2d dacp dacn

* input buffers
xclock1 vdd vss clk clock_n clockgen_inv wn=0.5u wp=1u $ pad input, small load on clk
xclock2 vdd vss clock_n clock clockgen_inv wn=0.5u wp=1u $ drives one NAND
xtest vdd vss test test_n clockgen_inv wn=0.3u wp=0.6u $ static input

* non-overlap loop on the delayed phases
* The clock drives the NMOS at vss and the return the one above it. With the clock on the upper
* NMOS the stack node floated while both were off, the return's falling edge kicked it about
* 90 mV below vss, and ngspice stopped on the next clock edge with NaN on every node.
xloop1 vdd vss return2 clock phase1_n clockgen_nand2 wn=1u wp=1u $ drives one inverter
xphase1 vdd vss phase1_n phase1 clockgen_inv wn=1u wp=2u $ fans out to two NANDs and a delay chain
xloop2 vdd vss return1 clock_n phase2_n clockgen_nand2 wn=1u wp=1u $ drives one inverter
xphase2 vdd vss phase2_n phase2 clockgen_inv wn=1u wp=2u $ fans out to two NANDs and a delay chain

* Delayed phases. Each delay is a chain of long-channel inverters that
* load one another, so every edge stays under about 0.6 ns and no slow ramp
* drives a fast stage. A MIM capacitor ramp here let ngspice step over the
* squaring threshold and the whole chain behind it, and Newton diverged.
xlate1a vdd vss phase1 late1a clockgen_inv wn=0.3u wp=0.6u l=0.8u $ L 0.8u gives about 0.3 ns a stage with edges near 0.5 ns at every corner
xlate1b vdd vss late1a late1b clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xlate1c vdd vss late1b late1c clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xlate1d vdd vss late1c phase1_late clockgen_inv wn=1u wp=2u $ drives two NANDs and the hold chain
xlate2a vdd vss phase2 late2a clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xlate2b vdd vss late2a late2b clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xlate2c vdd vss late2b late2c clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xlate2d vdd vss late2c phase2_late clockgen_inv wn=1u wp=2u $ drives four NANDs and the hold chain, P2D 0.1 ns after P1D

* Close the loop a hold time after the delayed phase falls, so the DAC
* select gates turn off more than 1 ns before the next phase turns on at
* ff_hot, counted at 10% of the supply.
xhold1a vdd vss phase1_late hold1a clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a, seven stages give about 2.1 ns at ff_hot
xhold1b vdd vss hold1a hold1b clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold1c vdd vss hold1b hold1c clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold1d vdd vss hold1c hold1d clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold1e vdd vss hold1d hold1e clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold1f vdd vss hold1e hold1f clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold1g vdd vss hold1f return1 clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a, drives one NAND input
xhold2a vdd vss phase2_late hold2a clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xhold1a
xhold2b vdd vss hold2a hold2b clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold2c vdd vss hold2b hold2c clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold2d vdd vss hold2c hold2d clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold2e vdd vss hold2d hold2e clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold2f vdd vss hold2e hold2f clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xlate1a
xhold2g vdd vss hold2f return2 clockgen_inv wn=0.3u wp=0.6u l=0.8u $ as xhold1g

* Ungated phases, 0.2 pF each. A NAND with one input tied high keeps their
* delay equal to that of the gated copies.
xgp1 vdd vss phase1 vdd p1_n clockgen_nand2 wn=1u wp=1u $ fan-out 3 into the driver
xbp1 vdd vss p1_n p1 clockgen_inv wn=1.6u wp=4u $ 0.4 of the 0.5 pF driver for 0.2 pF
xgp1d vdd vss phase1_late vdd p1d_n clockgen_nand2 wn=1u wp=1u $ fan-out 3 into the driver
xbp1d vdd vss p1d_n p1d clockgen_inv wn=1.6u wp=4u $ 0.4 of the 0.5 pF driver for 0.2 pF
xgp2 vdd vss phase2 vdd p2_n clockgen_nand2 wn=1u wp=1u $ fan-out 3 into the driver
xbp2 vdd vss p2_n p2 clockgen_inv wn=1.6u wp=4u $ 0.4 of the 0.5 pF driver for 0.2 pF
xgp2d vdd vss phase2_late vdd p2d_n clockgen_nand2 wn=1u wp=1u $ fan-out 3 into the driver
xbp2d vdd vss p2d_n p2d clockgen_inv wn=1.6u wp=4u $ 0.4 of the 0.5 pF driver for 0.2 pF

* integrator phases, held low in test mode, 0.5 pF each
xgi1 vdd vss phase1 test_n i1_n clockgen_nand2 wn=2u wp=2u $ fan-out 3.5 into the driver
xbi1 vdd vss i1_n i1 clockgen_inv wn=4u wp=10u $ 184 and 62 A/m (ss_cold, Vds 0.3 V) give 0.5 pF in 0.7 ns
xgi1d vdd vss phase1_late test_n i1d_n clockgen_nand2 wn=2u wp=2u $ fan-out 3.5 into the driver
xbi1d vdd vss i1d_n i1d clockgen_inv wn=4u wp=10u $ as xbi1
xgi2 vdd vss phase2 test_n i2_n clockgen_nand2 wn=2u wp=2u $ fan-out 3.5 into the driver
xbi2 vdd vss i2_n i2 clockgen_inv wn=4u wp=10u $ as xbi1
xgi2d vdd vss phase2_late test_n i2d_n clockgen_nand2 wn=2u wp=2u $ fan-out 3.5 into the driver
xbi2d vdd vss i2d_n i2d clockgen_inv wn=4u wp=10u $ as xbi1

* DAC select, 0.5 pF each
xgdacp vdd vss phase2_late d test_n dacp_n clockgen_nand3 wn=3u wp=2u $ three in series at 1.5x the NAND2 width, fan-out 3
xbdacp vdd vss dacp_n dacp clockgen_inv wn=4u wp=10u $ as xbi1
xgdacn vdd vss phase2_late db test_n dacn_n clockgen_nand3 wn=3u wp=2u $ as xgdacp
xbdacn vdd vss dacn_n dacn clockgen_inv wn=4u wp=10u $ as xbi1

* wire load estimates
cwclk clk vss 20f
cwtest test vss 20f
cwp1 p1 vss 30f
cwp1d p1d vss 30f
cwp2 p2 vss 30f
cwp2d p2d vss 30f
cwi1 i1 vss 30f
cwi1d i1d vss 30f
cwi2 i2 vss 30f
cwi2d i2d vss 30f
cwdacp dacp vss 30f
cwdacn dacn vss 30f
.ends
