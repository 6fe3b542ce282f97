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
     - Rows ``ota1_phase_margin`` and ``ota2_phase_margin`` (``ota1_loop`` and ``ota2_loop`` benches) at the nominal held code. The margin at the code above it (20.9 deg at tt, extracted) is short and listed as ``review/window_top_margin``.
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
     - CL1 of about 10 pF, and the model adds the OTA's sampled noise from a .noise estimate. This fix covers white noise only. The first OTA's flicker noise, which the first integrator passes to the input unattenuated (no chopping or correlated double sampling), is not addressed and misses the row ``sndr``.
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
     - ``ota1_loop`` takes its code from a trim search of the nominal sample at tt, which now holds it at code 4 (k_eff 0.85). The top of the window (code 5) reads 20.9 deg (extracted) and is listed as ``review/window_top_margin``.
   * - 15
     - The CMFB was refreshed only after a code change, so with a real tester's 1 ms readings its control node drifts about 100 mV a code through leakage.
     - serious
     - The CMFB is refreshed with at least 10 clock cycles before every reading, and the stopped time is bounded.
     - ``huitrim.tester`` and ``tests/test_tester.py``. Since then the refresh follows a bound set from the measured droop. ``make trim-long`` runs one sample with 1 ms readings.

Review of the first cut
-----------------------

The first cut was read as netlists and benches, run at ss_cold, and its trim run was profiled. Figures in the failing cases are schematic runs of that cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The cross-coupled width ratio at code 5 was 1.5. The mirror node held only because the output conductance of the 16u/0.13u input pair and the bleed added to the diode, and that conductance moves with temperature, so k moved by about half a step between -20 and 85 C. Gain yield at 1.08 V was 49 of 60 at ss 85 C and 40 of 60 at ff 85 C, and one sample held at code 6 latched at ss -20 C.
     - serious
     - Input pair at L 0.3u and no bleed, so the extra conductance is a small and steady share of the diode. Diode, cross-coupled, trim and sink devices are one unit finger, and code c gives k of about 0.45 + 0.1 c, so the nominal circuit is held at code 4 near k = 0.85.
     - ``keff`` bench, which prints k_eff for every code of both OTAs, with project rows ``keff_held``, ``keff_held_gain_conditions`` and ``keff_latch_code``. Rows ``gain_yield`` and ``monostable``. The drift at codes 6 and 7 is listed.
   * - 17
     - Binary trim units of 0.22u x 0.3u carried about 16 % current sigma, so one step spanned 0.4 to 0.9 of its size over 8 seeds and the step from code 3 to 4 could go backwards.
     - serious
     - Seven equal units, decoded from trim0 to trim2 by static CMOS gates in the cell.
     - ``keff`` bench under mismatch prints the smallest and largest step of each sample.
   * - 18
     - The mirror diode was L 0.3u and the output sink L 0.7u (1u in ota2), so the output current followed a corner-dependent current-density ratio and the ota2 start-up error reached 13 mV of its 15 mV limit.
     - serious
     - Every mirror device is the same unit finger, and the mirror ratio is a finger count.
     - Rows ``startup_cm1`` and ``startup_cm2`` at every corner.
   * - 19
     - The CMFB refresh capacitors were charged from the tail mirror's gate, so every phase kicked that node, and the ss_cold modulator runs at -0.16 and +0.16 V stopped with "timestep too small" at the bias pad.
     - serious
     - The CMFB has its own reference leg, a copy of the sink current into a diode of the output sources, decoupled by a MIM capacitor. A later stall 4 to 6 ns after a clock edge came from the clock generator's capacitor-ramp delays, which are now inverter chains.
     - Rows ``density_low``, ``density_mid`` and ``density_high`` at every corner, which must complete. In the whole run of commit 08f0423 the ss_cold runs completed, and the tt run at -0.16 V stopped on a clock edge at trtol 50 (listed).
   * - 20
     - On a +84 mV step the ota1 sink of one side turned off for about 50 ns while its output slewed on an 18.6 uA source, and the x1 common mode dipped 11 to 13 mV and was still moving when the phase ended.
     - serious
     - A class-AB pull-up: each output's source is helped by a mirror of the other side's sink.
     - ``modulator`` bench prints the largest x1 and x2 common-mode dip at every corner, and project row ``cm1_dip`` holds the x1 dip.
   * - 21
     - The switch bench judged each plate alone and read one P1 end and one P2 end after whichever DAC selection happened. It counted common-mode lag as settling error (492 ppm a side, 82 ppm differentially) and missed the planted narrow refp switch, which conducts only when dacp is high.
     - serious
     - Each capacitor pair is judged on its differential charge against its differential source, floored at 0.1 V, over at least eight phase ends that include both DAC selections. The common-mode lag is printed as a figure of its own, because a 3-sigma mismatch of the switch resistances turns it into differential error. The limit stays 100 ppm.
     - Row ``switch_settle``, project row ``switch_cm_lag`` and the planted fault ``narrow_refp_switch``.
   * - 22
     - A reading still moving in a code's hysteresis test ended the whole sample, a latch window narrower than the 50 uV test step could read as monostable, and a sample whose code 7 read free of hysteresis never saw its latching border.
     - serious
     - A moving code counts as unusable and the search goes on, a narrow window is reported as undecided, and the bench says when the border was not seen.
     - ``tests/test_tester.py``, one synthetic case for each.
   * - 23
     - A trim run took 56 s at tt and 67 s at ss -20 C, because every one of about 90 readings followed a 10-cycle CMFB refresh, and 420 such runs dominated the check.
     - serious
     - The tester refreshes only when the time since the last refresh would pass a bound set from the droop measured in the same run at the temperature of the reading, so the checks at 85 C use a far shorter bound than the search at 27 C.
     - CPU of the ``trim`` bench in the README (over its 10 s target, listed as ``cpu/trim``), project row ``trim_droop`` on the droop at the bound, and the comparison of 3 and 10 refresh cycles in the design notes (Refresh length).
   * - 24
     - Five single-line changes to the trim bench's verdicts (linear gain, 10 log10, a 40 dB limit, ota1 alone, a single-sided input) and a worst taken over one loop configuration all passed the tests.
     - serious
     - The verdicts are small functions with tests at 49.9 and 50.1 dB, both OTAs in both orders, a failed sample, and both loop configurations in both orders.
     - ``tests/test_trim_bench.py`` and ``tests/test_loop_bench.py``.
   * - 25
     - The modulator, tone and switch decks typed in code 5 while the trim search decided the code.
     - serious
     - Those benches are commands that take the nominal circuit's held code from a tester search at tt in the same run.
     - ``modulator``, ``tone`` and ``switches`` benches print the code they used. ``tests/test_trim_bench.py`` checks that the rebuilt header is the typical one.
   * - 26
     - Review rows claimed margins that no bench measured, the README compared x1 swings of two different tones, several size comments were wrong, devices of 8u to 14u were single fingers, and the ngspice wrapper sat inside the trim bench.
     - minor
     - Claims reduced to what was run, comments corrected, every device split into fingers of 5u or less, and the wrapper moved to ``huitrim/ngspice.py``.
     - Reading of the netlists and the README.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - With gm3 of about 200 uS, larger trim units, a class-AB tap and a longer input pair put 50 to 90 fF on the mirror node, which leaves 24 to 39 degrees of phase margin at k = 0.9.
     - serious
     - Every gate and junction on the node is counted in Cx, the mirror devices stay at L 0.3u, and the gain comes from a cascode on the sink.
     - Rows ``ota1_phase_margin`` and ``ota2_phase_margin`` at the held code, and ``make window-margin``, which runs the loop bench for each of the 60 samples at its own held code at ss_cold and ff_hot. The margin at code 5 (k_eff 0.94) is 20.9 deg at tt (extracted, shared-diffusion drawing). Over the 60 samples at ss_cold on the drawn block 12 read below 50 deg (lowest 24.3 deg) and 10 below 25 MHz, and this is listed as ``review/window_top_margin``.
   * - 28
     - A drift budget of half a step lets the latching and gain failures back in (held k 0.8 less 0.05 and a 3-sigma step error of 0.03 gives about 48 dB).
     - serious
     - The drift of k_eff from tt is held to 0.02 at every corner and gain condition.
     - ``keff`` bench and project rows ``keff_held`` and ``keff_held_gain_conditions``. Codes 6 and 7 drift by up to 0.026 and are listed.
   * - 29
     - With k = 0.4 + 0.1 c, code 6 sits on the latching border, so the nominal held code falls on 4 or 5 by chance.
     - serious
     - k of about 0.45 + 0.1 c.
     - Project row ``keff_latch_code``, and the code printed by the ``trim`` bench.
   * - 30
     - A refresh bound taken at 27 C is 30 to 100 times too long at 85 C.
     - serious
     - The bound comes from the droop measured at the temperature of each reading.
     - ``trim`` bench at ff_hot and at the 85 C gain conditions.
   * - 31
     - The CPU budget omitted the clockgen and comparator benches, the fault reruns, the ota1 configuration, the tester searches inside the command benches and the cost of the extracted netlist.
     - serious
     - Every run is budgeted with 20 % margin under 180 core-minutes.
     - CPU table in the README, from the last whole run. The check is still over its budget and listed as ``cpu/check``.

Review of the drawn core
------------------------

The drawn first OTA was reviewed from a whole run and from runs of single benches, all on its extracted netlist. Figures in the failing cases come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The modulator deck stopped with "timestep too small" on the first step after a rising clock edge, at tt -0.16 V after 10.7 us and at ss 1.08 V 85 C -0.16 V after 1.9 us, so density_low and cm1_dip had no tt figure. The node that ngspice named (``ibias_pad``) was only the deck's first free node. The trim bench's ota2 deck of tt sample 36 stopped the same way at 672.8 us.
     - serious
     - Two causes were found by saving the nodes before each stop. The kit's antenna diode models in the bias pad network are replaced by their reverse-biased junction capacitance, and the clock generator's loop NANDs take the clock on the lower NMOS, so their stack node no longer falls below vss. The modulator and tone decks run trap at trtol 50, which agrees with a default-tolerance run within one decision in 256. The trim decks run gear with the default trtol, which completed the stopped deck and agrees with default tolerances.
     - The 9 modulator runs and 420 trim runs of CI, and the method comparisons in ``doc/design_notes.rst`` (Method and tolerances of the modulator decks, Trim bench solver settings). ``make crossings`` runs the modulator at -0.16 V and +0.16 V at ss 1.08 V 85 C, ff 1.08 V -20 C, ff 1.08 V 85 C and tt 1.32 V (``doc/verification.rst``). The finding is not closed. In the whole run of commit 49bfc95 the tt run at 0 V stopped at 36.9 us and the trim deck of tt sample 59 at 475.3 us, and the crossing at ss 1.08 V 85 C and -0.16 V stops at 6.9 us. These are listed under the rows that they leave without a figure.
   * - 33
     - A gain reading that failed printed as a latch. Trim ff_hot sample 1 was held at code 3, its gain could not be read from 118 uV steps, and it printed gain_ok 0 and monostable 0.
     - serious
     - The step is sized from the steepest slope measured, a pair must lift the output by at least 20 mV with both points in the window, and two close bracket ends inside the window are widened. A reading that still fails fails the run with its reason, the output common mode and the refresh bound, and keeps the hysteresis verdict.
     - ``tests/test_tester.py`` (a synthetic gain reading that fails, in the search and in the corner check, and a close bracket inside the window) and ``tests/test_trim_bench.py``. ff_hot sample 1 now reads 61.1 dB and is monostable. An ota2 reading that never settles still prints monostable 0 (ff_hot at 1.08 V and -20 C, sample 35) and is listed as ``review/ota2_unsettled_reading``.
   * - 34
     - ota2 was too slow at the bottom of its held window. The nominal circuit forced to code 3 read 174 ppm at ss_cold through the switch deck, on C2s at the P2 end, where ota2's k is about 0.6.
     - serious
     - ota2 has a 40 uA tail, an 8u pair and 1.2 pF loads. It draws 91 uW at tt, over its 55 uW block budget, and the modulator stays under its 500 uW limit.
     - Project row ``switch_settle_code3`` (switch deck at ss_cold forced to code 3, at most 100 ppm). The switch deck at code 2 at ss_cold, at code 3 at ss 1.08 V 85 C and ota2's P1-hold margin at code 5 are recorded in ``doc/verification.rst`` (Second OTA across its held window). Code 2 reads 111.3 ppm and is listed as ``ota2/code2_settle``.
   * - 35
     - No bench measured the settling that the phase margin stands for.
     - moderate
     - The ``settling`` bench runs both integrators, their OTAs and the clock generator with stretched phases, and prints the slew rate and the residual of x1 and x2 at each judged phase end against the value that its charge settles to.
     - Project row ``integrator_settle`` at ss_cold and ``tests/test_settling_bench.py``. The worst residual is on x1 at a P2 end, a slow common-mode recovery of ota1 after the P2 kick, and is listed.
   * - 36
     - The same seed was two parts in two decks, because the mismatch draw follows the order of the instances and ``loop_bench --sample-code`` searches the code on the trim deck.
     - moderate
     - The bench prints that the code and the simulated part are two draws of one seed, and ``doc/verification.rst`` says so beside the window-margin figures.
     - ``tests/test_loop_bench.py`` (the note is printed with ``--sample-code`` and only then).
   * - 37
     - The whole check took 332 core-minutes, over the 180 that a 2-core machine can finish in 120 minutes. Trim took 169 and the modulator 113.
     - serious
     - Trap halves a modulator run against gear at the same tolerance. The trim decks run at the default trtol, which the trim stall called for and which costs about 1.5 times the time points, so the check is still over its budget.
     - CPU table in the README, measured with ``/usr/bin/time -v`` on the whole run. Listed as ``cpu/check`` and by run kind.
   * - 38
     - The tester was one 585-line class, the thermometer decoder is written out in both OTAs, and the README's results came from a run that ended SIGNOFF FAIL.
     - minor
     - The tester's readings (``huitrim/readings.py``) and droop bound (``huitrim/droop.py``) are split from its search, and the README's results come from the last whole run. The decoder is still written out twice, because the drawn first OTA's layout script and LVS read it flat.
     - ``tests/test_tester.py``. The decoder cell is listed as ``review/decoder_cell``.
