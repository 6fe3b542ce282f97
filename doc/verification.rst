Runs outside CI
===============

These runs are too long or too many for every landing. Each is started by a make target, and its results are recorded here with the revision they ran on and what was simulated.

Crossings of the corner ranges
------------------------------

``make crossings`` runs each block's shortest bench at the corners that the specification's ranges allow but the three sign-off corners do not reach. The crossings are ss at 1.08 V and 85 C, ff at 1.08 V and -20 C, ff at 1.08 V and 85 C, tt at 1.32 V, and the passives against the transistors (ss at 1.08 V and -20 C with bcs passives, ff at 1.32 V and 85 C with wcs passives). The last two come from ``tools/crossings.toml``, which adds those corners to the sign-off configuration. It also runs the modulator at -0.16 V and +0.16 V at the four supply and temperature crossings (see Modulator at the crossings).

.. list-table::
   :header-rows: 1

   * - Bench
     - ss 1.08 V 85 C
     - ff 1.08 V -20 C
     - ff 1.08 V 85 C
     - tt 1.32 V
     - ss, bcs passives
     - ff, wcs passives
   * - ``clockgen`` non-overlap (at least 1 ns)
     - 2.75 ns
     - 1.73 ns
     - 2.29 ns
     - 1.68 ns
     - 2.08 ns
     - 1.85 ns
   * - ``comparator`` decision for 1 mV (at most 20 ns)
     - 6.53 ns
     - 4.29 ns
     - 5.24 ns
     - 3.96 ns
     - 5.65 ns
     - 4.28 ns
   * - ``ota1_loop`` phase margin (at least 50 deg)
     - 62.62 deg
     - 52.74 deg
     - 56.99 deg
     - 55.61 deg
     - 54.70 deg
     - 60.09 deg
   * - ``ota1_loop`` unity-gain frequency (at least 25 MHz)
     - 29.0 MHz
     - 46.1 MHz
     - 37.9 MHz
     - 39.9 MHz
     - 41.3 MHz
     - 34.2 MHz
   * - ``ota2_loop`` phase margin (at least 45 deg)
     - 71.36 deg
     - 65.61 deg
     - 64.96 deg
     - 66.92 deg
     - 69.80 deg
     - 67.09 deg
   * - ``switches`` settling (at most 100 ppm)
     - 27.4 ppm
     - 19.5 ppm
     - 27.9 ppm
     - 15.3 ppm
     - 38.6 ppm
     - 16.4 ppm
   * - ``switches`` common-mode lag (at most 400 ppm)
     - 66.2 ppm
     - 95.7 ppm
     - 109.3 ppm
     - 193.9 ppm
     - 56.8 ppm
     - 293.5 ppm
   * - ``settling`` worst residual (project row at ss_cold, at most 100 ppm)
     - 384.3 ppm
     - 196.3 ppm
     - 234.2 ppm
     - 231.9 ppm
     - 212.2 ppm
     - 230.4 ppm
   * - ``keff`` ota1 k_eff at code 4 (0.83 to 0.87)
     - 0.837
     - 0.856
     - 0.833
     - 0.851
     - 0.858
     - 0.834
   * - ``keff`` ota1 k_eff at code 6 (at least 1)
     - 1.014
     - 1.037
     - 1.007
     - 1.031
     - 1.040
     - 1.009
   * - ``trim`` lowest gain at the held code, 2 samples (at least 50 dB)
     - 62.63 dB
     - 63.61 dB
     - not run
     - 64.24 dB
     - 63.41 dB
     - 63.14 dB
   * - ``trim`` largest droop over the bound, 2 samples (at most 1 mV)
     - 0.676 mV
     - 0.640 mV
     - not run
     - 0.625 mV
     - 0.663 mV
     - 0.607 mV

The clock generator holds its row at every crossing with its inverter-chain delays (commit 7294e64, schematic), and the comparator holds its row there too (schematic with estimated wire loads, before the first OTA was drawn). The ``ota1_loop`` rows were run on commit 6e4b9ac, whose drawn first OTA has the shared-diffusion mirror and sink rows, the switch and k_eff rows on commit d1f5184, with the earlier drawing, and the ``ota2_loop``, ``switches`` and ``settling`` rows on commit deb6379, whose second OTA has the 40 uA tail. On that commit the switch deck stopped in its supply ramp at three crossings with "timestep too small" at the bias pad's antenna diodes (nodes ``viovdd#branch`` and ``d.xpaddn2.d1#internal``). On commit d1f5184, before the deck had the pad network, it read 51.7, 16.1 and 16.9 ppm there. The switch deck now places those diodes as their junction capacitance (Bias pad network in the design notes). Its figures at ss 1.08 V 85 C, ff 1.08 V 85 C, tt 1.32 V and ff with wcs passives come from that deck on commit 51a00e2 (``signoff sim ... switches``, 312 to 346 s of ngspice CPU a run), and those at ff 1.08 V -20 C and with bcs passives from commit deb6379. All of them use the extracted first OTA (fingers joined, every coupling kept) and the schematic of every other cell. With the earlier drawing the first OTA read 49.38 deg at ff 1.08 V -20 C. Every row that ran holds at every crossing except ``settling``. The ``trim`` bench was run once at each crossing with two mismatch samples (``signoff sim ... trim --samples 2 -j 2`` on commit 78d8015, extracted first OTA), because its 60 samples at five crossings would cost about 2.5 core-hours. Both samples held code 4 everywhere, with code 5 the highest without hysteresis, both OTAs monostable and a gain of at least 62.4 dB, also at the gain conditions that ``signoff sim`` added to each crossing. The 60-sample runs at the crossings have not been made.

The ff 1.08 V 85 C column was run on commit a8ca96c (``signoff sim signoff/huitrim.toml BENCH --corner ff_hot --at vdd=1.08``, extracted first OTA, schematic of every other cell). Its k_eff at code 4 (0.833) is only 3e-3 above the lower limit of its row, and the code-6 ratio (1.007) is just above 1. The switch and trim benches were not run there. ``make crossings`` lists both, but a switch run takes about 5 minutes of CPU and the trim bench holds 60 samples, about 27 minutes. The clock generator's row was rerun at every crossing on commit a8ca96c, after its loop NANDs took the clock on the lower NMOS.

Modulator at the crossings
--------------------------

``make crossings`` runs the modulator bench at -0.16 V and +0.16 V at the four supply and temperature crossings (``signoff sim signoff/huitrim.toml modulator --corner C --at ... --at vin=V``, with the flags of ``tools/crossings.sh``). The runs below used the decks and cells of commit a8ca96c, which equal those of commit 91600c8, with the extracted first OTA (fingers joined) and the schematic of every other cell. Every run held code 4.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Input
     - Density
     - cm1 dip
     - Power
     - CPU
   * - ss 1.08 V 85 C
     - -0.16 V
     - stopped at 6.9 us
     - none
     - none
     - none
   * - ss 1.08 V 85 C
     - +0.16 V
     - 0.7031
     - 3.97 mV
     - 213.5 uW
     - 605 s
   * - ff 1.08 V -20 C
     - -0.16 V
     - 0.2969
     - 3.69 mV
     - 221.9 uW
     - 502 s
   * - ff 1.08 V -20 C
     - +0.16 V
     - 0.7031
     - 3.39 mV
     - 221.9 uW
     - 500 s
   * - ff 1.08 V 85 C
     - -0.16 V
     - 0.2969
     - 2.32 mV
     - 235.0 uW
     - 492 s
   * - ff 1.08 V 85 C
     - +0.16 V
     - 0.7031
     - 2.26 mV
     - 235.1 uW
     - 479 s
   * - tt 1.32 V
     - -0.16 V
     - 0.2969
     - 2.14 mV
     - 286.3 uW
     - 645 s
   * - tt 1.32 V
     - +0.16 V
     - 0.7031
     - 1.91 mV
     - 286.3 uW
     - 683 s

Every completed run holds its density row, with an x1 common-mode dip of at most 3.97 mV, in 479 to 683 s of ngspice CPU. The ss 1.08 V 85 C run at -0.16 V stopped with "timestep too small" 6.9 us in (commit 91600c8), the stop described in the design notes (Modulator transient decks), so that crossing has no figure at that input.

Tester-length readings
----------------------

``make trim-long`` runs the trim bench at tt with every reading held for 1 ms, as a production tester takes it. On revision 20a8051, before the tester measured its droop at balance, it held code 3, with code 4 the highest without hysteresis, a gain of 58.96 dB, both OTAs monostable and a refresh bound of 330 us, in 176 s of CPU. The short-reading search of the same draw (seed 1, ``signoff sim signoff/huitrim.toml trim --corner tt --samples 2``) held the same code with 60.61 dB. The gain reads 1.65 dB lower with 1 ms readings because the output common mode drifts by up to 23 mV between refreshes, and the gain follows the common mode.

Phase margin over mismatch
--------------------------

``make window-margin`` runs ``tools/window_margin.toml``, which adds a loop bench that holds each mismatch sample at the code that the tester finds for it at tt, over the 60 samples at ss_cold and ff_hot. The run on commit 6e7f9c5 (schematic of ota1 with estimated wire loads, the tester before its droop bounds) took 9,556 s of CPU. At ss_cold it gave these margins for the samples whose settling transient stayed balanced:

.. list-table::
   :header-rows: 1

   * - Held code
     - Samples
     - Balanced settle
     - Lowest margin
     - Below 50 deg
   * - 3
     - 5
     - 5
     - 77.9 deg
     - 0
   * - 4
     - 45
     - 23
     - 50.8 deg
     - 0
   * - 5
     - 10
     - 7
     - 6.1 deg (sample 36)
     - 7

Every sample held at code 5 misses 50 deg at ss_cold. The nominal circuit's code 5 has k_eff 0.94 and 26.7 deg at tt, and the margin falls as k approaches 1 because the mirror pole, (1 - k) gm3 / Cx, falls towards the unity-gain frequency while the gain rises. The other 25 samples settled with one output railed by their offset, so their figures are not valid. The bench now resets the n-side summing node to a level that follows the differential output. Rerun that way, sample 41 (code 4) reads 49.1 deg and sample 7 (code 5) 30.4 deg. The ff_hot half of the run failed in every sample on the balance check of the P2 operating point, a fault of the bench's summing-node servo (behind 1 GOhm) that has since been fixed. The whole run has not been repeated with these fixes. The shortfall is listed in ``signoff/pending`` as ``review/window_top_margin``.

The run was repeated at ss_cold on commit 6e4b9ac, with the drawn first OTA (shared-diffusion mirror and sink rows, extracted, fingers joined). It took 5,993 s of CPU. Every sample's settle stayed balanced and gave a figure. Note that a redrawn core draws different mismatch for the same seed, because Magic writes the devices in another order, so sample numbers do not match those of the schematic run above.

.. list-table::
   :header-rows: 1

   * - Held code
     - Samples
     - Lowest margin
     - Below 50 deg
     - Lowest unity-gain frequency
   * - 3
     - 9
     - 72.9 deg
     - 0
     - 21.1 MHz (sample 35)
   * - 4
     - 50
     - 24.3 deg (sample 34)
     - 11
     - 21.9 MHz (sample 5)
   * - 5
     - 1
     - 31.7 deg (sample 18)
     - 1
     - 46.7 MHz

Twelve of the 60 samples miss 50 deg at their held code, and ten read a unity-gain frequency below 25 MHz, seven of them held at code 3 and three at code 4. The held window is therefore too wide for this compensation at both of its ends: the top costs margin and the bottom costs bandwidth. Both are listed in ``signoff/pending`` as ``review/window_top_margin``. The ff_hot half has not been repeated.

Note that these figures are not those of the searched samples themselves. The kit draws mismatch in the order of the instances of the flattened circuit, and the loop bench's deck holds the first OTA with the integrator networks and ota2, while the trim bench's test deck holds it with the test gate alone. The held code is therefore found on one draw of a seed and the margin read on another draw of the same seed. Each row shows what a part held at that code does, and the bench prints this with its result. Only the trim bench keeps one draw throughout a sample, as the threshold shift that it prints from both of its headers shows.

Trim bench at the default truncation tolerance
----------------------------------------------

The trim decks run gear at reltol 1e-4 with chgtol 3e-13 and the default trtol since commit 6361d59. Samples 1 to 6 were run with ``signoff sim signoff/huitrim.toml trim --corner CORNER --samples 6 -j 2`` at tt, ss_cold and ff_hot, which also runs each corner at 1.08 V and -20 C and 85 C (54 runs, extracted first OTA). Every run completed and every sample is monostable. The table compares each sample with the bench of commit 77b5d57 at trtol 50. At tt those figures come from the same command on that commit. At ss_cold they come from its run at 1.08 V and -20 C, which is the ss_cold condition. At ff_hot samples 1 and 2 come from ``signoff sim ... --corner ff_hot --samples 2`` and samples 3 to 6 from the bench module of that commit run alone on the ff_hot headers of the same seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Commit 77b5d57, trtol 50
     - Commit 6361d59
   * - tt
     - 1
     - code 3, 62.52 dB, 0.643 mV
     - code 3, 62.50 dB, 0.643 mV
   * - tt
     - 2
     - code 4, 63.04 dB, 0.444 mV
     - code 4, 63.03 dB, 0.443 mV
   * - tt
     - 3
     - code 4, 66.05 dB, 0.599 mV
     - code 4, 66.04 dB, 0.583 mV
   * - tt
     - 4
     - code 4, 62.09 dB, 0.648 mV
     - code 4, 62.08 dB, 0.648 mV
   * - tt
     - 5
     - code 4, 66.02 dB, 0.508 mV
     - code 4, 66.01 dB, 0.525 mV
   * - tt
     - 6
     - code 3, 60.65 dB, 0.629 mV
     - code 3, 60.63 dB, 0.614 mV
   * - ss_cold
     - 1
     - code 3, gain unread, monostable 0
     - code 3, 62.58 dB, 0.678 mV
   * - ss_cold
     - 2
     - code 4, 62.76 dB, 0.518 mV
     - code 4, 62.76 dB, 0.519 mV
   * - ss_cold
     - 3
     - code 4, 65.97 dB, 0.324 mV
     - code 4, 65.97 dB, 0.323 mV
   * - ss_cold
     - 4
     - code 4, gain unread, monostable 0
     - code 4, 61.53 dB, 0.694 mV
   * - ss_cold
     - 5
     - code 4, 66.06 dB, 0.575 mV
     - code 4, 66.06 dB, 0.575 mV
   * - ss_cold
     - 6
     - code 3, 60.73 dB, 0.569 mV
     - code 3, 60.73 dB, 0.575 mV
   * - ff_hot
     - 1
     - code 3, 61.16 dB, 0.641 mV
     - code 3, 61.12 dB, 0.653 mV
   * - ff_hot
     - 2
     - code 4, 61.27 dB, 0.440 mV
     - code 4, 61.16 dB, 0.082 mV
   * - ff_hot
     - 3
     - code 4, 64.96 dB, 0.551 mV
     - code 4, 64.92 dB, 0.546 mV
   * - ff_hot
     - 4
     - code 4, 61.26 dB, 0.680 mV
     - code 4, 61.31 dB, 0.682 mV
   * - ff_hot
     - 5
     - code 4, 64.33 dB, 0.279 mV
     - code 4, 64.46 dB, 0.285 mV
   * - ff_hot
     - 6
     - code 3, 58.75 dB, 0.326 mV
     - code 3, 58.62 dB, 0.297 mV

Every sample holds the same code. The gain agrees within 0.13 dB and the droop within 0.03 mV, except in three cases. At ss_cold samples 1 and 4 the older tester read ota1 undecided, because two close bracket ends inside the output window stopped its search, which commit 45ed526 repaired (see the design notes). At ff_hot sample 2 both runs hold the same 134.5 us bound and read 12.4 and 13.1 mV of common-mode droop, but the corner check found the balance point 3.2 uV apart (3.7 mV of output at a gain of 1150), and the differential droop, read at that input, moved from 0.440 to 0.082 mV. The twelve tt runs at 1.08 V and the 24 runs at the gain conditions hold the same codes as their samples, are monostable and read gains from 58.07 to 66.19 dB.

The tt sample 36 that stopped in the whole run of commit 08f0423 completes on commit 6361d59 (the bench module run alone on its tt header, extracted first OTA): code 4, 66.62 dB, monostable, 0.672 mV of droop over a 266 us bound.

Seeds 7 to 16 at ff, 1.08 V and 85 C (the bench module of commit 350ecb6, which simulates as 6361d59 does, run alone on the ``signoff sim`` header of that gain condition) also complete. Each is monostable at code 3 or 4 with 58.47 to 63.88 dB and at most 0.679 mV of droop. Their corner checks take up to 53 refreshes, because the bound at 85 C falls to about 50 us, and a run takes 35 to 84 s.

A run took 36.5 s of CPU on average and 51.4 s at most over these 55 runs, against 24.0 s on average and 34.5 s at most over the 46 runs of commit 77b5d57 above (``cpu_s`` printed by the bench, on a machine shared with other simulations). ``signoff sim`` reported 630, 651 and 689 s of user and system CPU for the 18 runs of tt, ss_cold and ff_hot, against 380 s for the 18 tt runs of commit 77b5d57.

Second OTA across its held window
---------------------------------

CI judges the switch deck at the nominal held code and at code 3, the lowest code that a part holds. The runs below check the second OTA one code further down, at code 3 hot, and at code 5, the top of its window, where its phase margin is lowest. All of them use the extracted first OTA and the schematic of every other cell, on the second OTA of commit 16187ed (40 uA tail, 1.2 pF loads).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Where
     - ngspice CPU
   * - ``signoff sim tools/crossings.toml switches_code2 --corner ss_cold``
     - ss_cold, code 2
     - 111.3 ppm (limit 100 at code 3), common-mode lag 94.7 ppm
     - C2s at the P2 end
     - 294 s
   * - ``signoff sim signoff/huitrim.toml switches_code3 --corner ss_cold --at temp=85``, pad diodes removed
     - ss 1.08 V 85 C, code 3
     - 26.9 ppm, common-mode lag 71.1 ppm
     - C2d at the P2 end
     - 259 s
   * - ``signoff sim tools/crossings.toml ota2_loop_code5 --corner tt``
     - tt, code 5
     - 52.37 deg, 81.0 MHz
     - P1 hold
     - about 55 s
   * - ``signoff sim tools/crossings.toml ota2_loop_code5 --corner ss_cold``
     - ss_cold, code 5
     - 57.52 deg, 70.0 MHz
     - P1 hold
     - about 55 s
   * - ``signoff sim tools/crossings.toml ota2_loop_code5 --corner ff_hot``
     - ff_hot, code 5
     - 48.63 deg, 89.1 MHz
     - P1 hold
     - about 55 s

Code 2 misses 100 ppm, so a part whose second OTA sits a whole step below the nominal circuit's code 3 (k_eff 0.49 against 0.59 at tt) would not settle at ss_cold. Note that no sample held code 2 in the window-margin run on the drawn block (Phase margin over mismatch). The code-5 margins stay above the 45 deg of the P1 hold at every corner, with the least margin at ff_hot.

The switch deck at ss, 1.08 V and 85 C stops in its supply ramp at 0.13 us with "timestep too small" (node ``viovdd#branch``), with this second OTA and with that of commit 8548498 alike. This is the stall of the bias pad's antenna diodes described in the design notes (Stalls on a rising clock edge). The figure in the table therefore comes from a copy of the deck with the six pad diodes removed and the rppd resistor kept. It is not a sign-off figure.

Integrator settling
-------------------

The ``settling`` bench runs the whole modulator with every half period stretched by 300 ns, so that each phase runs on to the value that its charge settles to while its first 100 ns follow the edges of a normal cycle. It reads x1 and x2 2 ns before each normal phase end and prints the residual against that settled value in ppm of the larger of the step and 0.1 V differential. The slew rate is the steepest mean slope over 5 ns within the phase. CI runs it at ss_cold. The runs below took the nominal held code 4 from the trim search, and their worst residual is x1 at the end of the first judged P2, after a 90 mV step (extracted first OTA, schematic of every other cell).

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Worst residual
     - x2 at a P2 end
     - x1 and x2 slew
     - ngspice CPU
   * - ss_cold
     - deb6379
     - 224.3 ppm
     - 97.1 ppm
     - 13.5 and 10.0 V/us
     - 40.4 s
   * - tt
     - 9121792
     - 247.3 ppm
     - 90.3 ppm
     - 13.7 and 12.9 V/us
     - 41.5 s
   * - ff_hot
     - 9121792
     - 210.9 ppm
     - 56.1 ppm
     - 12.5 and 16.2 V/us
     - 48.5 s

Every run misses the 100 ppm of the ``integrator_settle`` row. The residual is a slow tail with a time constant near 90 ns on both outputs (Slow tail on both integrator outputs, in the design notes), so it is nearly the same at every corner. The runs at 9121792 still judged the first P1 after the supply ramp, which only adds x2 P1 readings of 73 to 75 ppm from the end of start-up.
