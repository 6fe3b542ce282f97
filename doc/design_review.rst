Design review
=============

The plan was reviewed twice by reading and hand calculation before circuit work. Each finding below is given with the case that showed it, its severity, the fix taken into the design and the test or run that now covers it. Rows marked pending are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At k = 0.91 with B = 2 and 2.8 pF of load the transconductance reaches 6.5 mS while the mirror pole falls to 30 to 60 MHz, leaving 10 to 25 degrees of phase margin.
     - serious
     - Two-pole model in the budget, short mirror devices, explicit load CL1 of about 10 pF, margin sized at the top of the held window.
     - Rows ``ota1_phase_margin`` and ``ota2_phase_margin`` (``ota1_loop`` and ``ota2_loop`` benches). The loop bench also prints the margin at the code above the held one.
   * - 2
     - In P1 the feedback factor of ota1 is near 1 and C2s loads it, so the crossover is about twice the P2 figure, and ota2 sees the comparator instead of C2s.
     - serious
     - Both phases are benched with their own capacitor networks and the worse is printed. ota2 carries its own load CL2.
     - ``ota1_loop`` and ``ota2_loop`` benches, P1 hold and P2 integrate configurations.
   * - 3
     - With a trim step of 0.071 the held k can fall to 0.857 and a gain of 49.9 dB, and a 3 % spread of k fails 5 to 55 % of samples.
     - serious
     - Trim step D = 0.1 (held k from 0.8 to 0.9) and a higher open-loop gain A0.
     - Row ``gain_yield`` (``trim`` bench, 60 samples at the four gain conditions).
   * - 4
     - At ff_hot the OTA noise grows as 1/(1 - k) and reaches 4 to 9 times the switch kT/C with a 3 pF load, so SNDR falls to 74.6 to 77.2 dB.
     - serious
     - CL1 of about 10 pF, and the model adds the OTA's sampled noise from a .noise estimate.
     - Pending: the noise estimate bench and row ``sndr`` come with the real-number model.
   * - 5
     - In test mode C1i turns ota1 into an integrator with tau = (1 + A) Rs C1i of about 100 us, so slow settling reads as hysteresis and the held code drops.
     - serious
     - T-switches of at most 300 Ohm, waits scaled to tau, repeated readings, hysteresis called only after a doubled wait.
     - ``tests/test_tester.py`` (slow-settling and latching synthetic samples) and the ``trim`` bench at every corner.
   * - 6
     - The CMFB switches at the bias and control nodes sit near vdd - Vgs,p, where an NMOS switch has 0.4 to 0.5 V of drive, and the output common mode starts near 0.55 to 0.9 V at power-up.
     - serious
     - Transmission gates at those nodes. Every bench starts from a supply ramp with every capacitor uncharged.
     - Rows ``startup_cm1`` and ``startup_cm2`` (``modulator`` bench), and the ``switches`` bench.
   * - 7
     - Settling was budgeted for one switch in a path that holds two, and in P2 the reference switch settles together with the OTA loop.
     - serious
     - The whole P1 path is held to 4.3 kOhm and the P2 path to 1.8 kOhm, with the source impedance and the OTA in the bench.
     - Row ``switch_settle`` (``switches`` bench at ss_cold).
   * - 8
     - A trim run with eight clocked codes takes 60 to 125 s, so the verification would take 75 to 125 minutes on 8 cores.
     - serious
     - Codes searched by bisection, CMFB phases driven from the bench, one transistor run per corner and input, faults aimed at short benches.
     - CPU times measured per bench kind, in the README.
   * - 9
     - ota2 shares the trim code and was never checked for latching.
     - minor
     - ota2's array gives one step less k at every code.
     - Row ``monostable`` covers both OTAs.
   * - 10
     - The delayed phases could overlap the next phase at ff_hot.
     - minor
     - The NAND loop is closed on P1D and P2D, with at least 1 ns through the DAC select gates.
     - Project row ``clock_nonoverlap`` (``clockgen`` bench at every corner).
   * - 11
     - The ota1 output NMOS left saturation at the tone's peaks, with x1 down to 0.16 V a side.
     - minor
     - a1 = 0.15 and c1 = 0.83 hold x1 within about 0.08 V a side.
     - ``python3 -m huitrim.loop_model`` prints the state swings, and the ``tone`` bench prints the x1 peak on transistors.
   * - 12
     - dout was claimed valid 25 ns after the clock edge but needs about 28 ns at ss_cold.
     - minor
     - dout is valid from 40 ns and is sampled on the falling clock edge.
     - Project row ``comparator_resolve`` and the falling-edge sampling of ``huitrim.density``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Integrator 2 returned the C2s bottom plates to vcm on P2. x1 sits at a 0.3 V common mode, so every cycle pushed 0.083 pC of common-mode charge into the ota2 inputs and pulled them towards 0.12 V.
     - serious
     - The two C2s bottom plates are shorted to each other on P2D, so only differential charge is transferred.
     - Project row ``ota2_input_cm`` (``modulator`` bench).
   * - 14
     - The phase margin was taken only at the nominal sample's held k, while a mismatch sample can be held at the top of the window (k = 0.9), where the margin is about 3 times worse in ratio.
     - serious
     - The margin is judged at the top of the held window.
     - ``ota1_loop`` takes its code from a trim search of the nominal sample at tt, which holds it at code 5 (k near 0.9, the top of the window). Samples held above the window are still open and listed.
   * - 15
     - The CMFB was refreshed only after a code change, so with a real tester's 1 ms readings its control node drifts about 100 mV a code through leakage.
     - serious
     - The CMFB is refreshed with at least 10 clock cycles before every reading, and the stopped time is bounded.
     - ``huitrim.tester`` and ``tests/test_tester.py``. A trim run with tester-length readings of about 1 ms is still open and listed.
