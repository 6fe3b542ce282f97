* Huitrim comparator

.subckt comparator vdd vss clk inp inn d db dout

* clock inverter
xmclkn clock_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ drives the tail and four reset gates
xmclkp clock_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 2x NMOS width for a centred edge

* sense amplifier
xmtail tail clock_n vdd vdd sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ L 1u limits the tail to 26 uA at tt, so the pair integrates at gm/ID 12
xminp drain_p inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ gm/ID 12 at 13 uA a side, 4 um2 for 1.1 mV sigma
xminn drain_n inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matched to xminp
xmlatp out_p out_n drain_p vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 um2, 2.2 mV sigma each
xmlatn out_n out_p drain_n vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matched to xmlatp
xmregp out_p out_n vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ L 1u, 2 um2 for 2.8 mV sigma each, divided by the pair gain
xmregn out_n out_p vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matched to xmregp

* reset while clk is low
xmrop out_p clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears about 20 fF within 1 ns
xmron out_n clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears about 20 fF within 1 ns
xmrdp drain_p clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears about 30 fF within 1 ns
xmrdn drain_n clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears about 30 fF within 1 ns

* Skew the buffers to a high threshold so that the common rise of both
* outputs early in a slow decision does not set both latch inputs.
xmbsn set_n out_n vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak NMOS for a high threshold
xmbsp set_n out_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ strong PMOS for a high threshold
xmbrn reset_n out_p vss vss sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak NMOS for a high threshold
xmbrp reset_n out_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ strong PMOS for a high threshold

* SR latch
xmqna d set_n qmid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmqnb qmid db vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmqpa d set_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmqpb d db vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmbna db reset_n bmid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmbnb bmid d vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmbpa db reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns
xmbpb db d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latch flips in 0.2 ns

* pad buffer
xmo1n dout_n d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ light load on d
xmo1p dout_n d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ light load on d
xmo2n dout dout_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.5 pF pad load in about 2 ns at ss_cold
xmo2p dout dout_n vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ 0.5 pF pad load in about 2 ns at ss_cold

* wire load estimates
cwd d vss 20f
cwdb db vss 20f
cwdout dout vss 50f
.ends
