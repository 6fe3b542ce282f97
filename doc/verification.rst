Runs outside CI
===============

These runs are too long or too many for every landing. Each is started by a make target, and its results are recorded here with the revision they ran on. Every figure is from the schematic with estimated wire loads.

Crossings of the corner ranges
------------------------------

``make crossings`` runs each block's shortest bench at the corners that the specification's ranges allow but the three sign-off corners do not reach. The crossings are ss at 1.08 V and 85 C, ff at 1.08 V and -20 C, tt at 1.32 V, and the passives against the transistors (ss at 1.08 V and -20 C with bcs passives, ff at 1.32 V and 85 C with wcs passives). The last two come from ``tools/crossings.toml``, which adds those corners to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss 1.08 V 85 C
     - ff 1.08 V -20 C
     - tt 1.32 V
     - ss, bcs passives
     - ff, wcs passives
   * - ``clockgen`` non-overlap (at least 1 ns)
     - 4.75 ns
     - 2.50 ns
     - 2.49 ns
     - 3.36 ns
     - 2.77 ns
   * - ``comparator`` decision for 1 mV (at most 20 ns)
     - 6.53 ns
     - 4.29 ns
     - 3.96 ns
     - 5.65 ns
     - 4.28 ns

Both blocks hold their rows at every crossing. The ``keff``, ``ota1_loop``, ``ota2_loop``, ``switches`` and ``trim`` benches have not been run at the crossings with the current OTA cells, which is listed in ``signoff/pending``.

Tester-length readings
----------------------

``make trim-long`` runs the trim bench at tt with every reading held for 1 ms, as a production tester takes it. On revision 20a8051, before the tester measured its droop at balance, it held code 3, with code 4 the highest without hysteresis, a gain of 58.96 dB, both OTAs monostable and a refresh bound of 330 us, in 176 s of CPU. The short-reading search of the same draw (seed 1, ``signoff sim signoff/huitrim.toml trim --corner tt --samples 2``) held the same code with 60.61 dB. The gain reads 1.65 dB lower with 1 ms readings because the output common mode drifts by up to 23 mV between refreshes, and the gain follows the common mode.

Not run yet
-----------

The phase margin of ota1 over the 60 samples at their held codes at ss_cold and ff_hot has not been run. The margin at code 5, the top of the held window, is 26.7 deg at tt from a loop bench run at that code.
