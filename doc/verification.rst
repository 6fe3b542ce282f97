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
     - 69.33 deg
     - 62.66 deg
     - 62.57 deg
     - 64.57 deg
     - 66.89 deg
     - 64.94 deg
   * - ``switches`` settling (at most 100 ppm)
     - 51.7 ppm
     - 22.1 ppm
     - not run
     - 16.1 ppm
     - 48.4 ppm
     - 16.9 ppm
   * - ``switches`` common-mode lag (at most 400 ppm)
     - 86.1 ppm
     - 107.6 ppm
     - not run
     - 203.5 ppm
     - 70.8 ppm
     - 302.4 ppm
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

The clock generator holds its row at every crossing with its inverter-chain delays (commit 7294e64, schematic), and the comparator holds its row there too (schematic with estimated wire loads, before the first OTA was drawn). The ``ota1_loop`` rows were run on commit 6e4b9ac, whose drawn first OTA has the shared-diffusion mirror and sink rows, and the ``ota2_loop``, switch and k_eff rows on commit d1f5184, with the earlier drawing. Both use the extracted first OTA (fingers joined, every coupling kept) and the schematic of every other cell. With the earlier drawing the first OTA read 49.38 deg at ff 1.08 V -20 C. Every row now holds at every crossing. The ``trim`` bench was run once at each crossing with two mismatch samples (``signoff sim ... trim --samples 2 -j 2`` on commit 78d8015, extracted first OTA), because its 60 samples at five crossings would cost about 2.5 core-hours. Both samples held code 4 everywhere, with code 5 the highest without hysteresis, both OTAs monostable and a gain of at least 62.4 dB, also at the gain conditions that ``signoff sim`` added to each crossing. The 60-sample runs at the crossings have not been made.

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
