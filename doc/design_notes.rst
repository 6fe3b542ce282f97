Design notes
============

Each note records a failure met while the blocks were designed, with its cause and the fix that was kept. All figures are schematic simulations unless a note says otherwise.

Comparator
----------

Offset of about 7 mV rms
   The first sense amplifier had a short tail (4u/0.13u, fully on) that kept the input pair in strong inversion, and a small NMOS cross pair (1u/0.13u) that engaged only once the outputs passed its threshold. Its mismatch was therefore barely divided by any input gain (10 seeds at tt). A 1u/1u tail, which puts the pair near gm/ID 12, and a 2u/1u NMOS pair bring the offset to about 2.1 mV rms. The resolve time at tt rose from 1.1 to 4.6 ns, well inside 20 ns.

Bench read a late crossing under mismatch
   The resolve time was first read from the crossing of d. With more than 1 mV of offset, d does not flip for a 1 mV input, and the measure found a crossing microseconds later. The decision time is now taken where the latch set or reset input falls, and from d only if d flips within the cycle.

Clock generator
---------------

P1D and P2D fell up to 2.1 ns late at ss_cold
   With an L 0.5u delay inverter the delayed phases fell 1.9 to 2.1 ns after P1 and P2 at ss_cold, against a 2 ns bound. In the full generator the delay was 0.3 to 0.5 ns longer than in the cell alone, and P2D was 0.15 ns later than P1D because the DAC select gates load the delayed P2 node. A 1u/2u squaring inverter and a 2.2u/1u slow PMOS narrow the spread between ss and ff to about 1.75 and give 0.70 to 1.34 ns over the three corners.

Delayed phases overlapped the next phase at ff_hot
   With the loop closed directly on the delayed phases, the gap at ff_hot was -0.2 ns at the 10 % points, because the output drivers of P2D and the DAC select lag the internal nodes that close the loop. A hold delay in the loop return gives 2.3 ns at ff_hot.

Transient runs stalled after a clock edge, named at the bias pad
   Full modulator and tone runs stopped with "timestep too small" 4 to 6 ns after a clock edge, at trtol 50, at trtol 20 and at the default. The tone run at tt stopped 8.304 us in, and in the whole run of commit ad4ea89 the ss_cold modulator run at 0 V stopped 34.4 us in, at the same instant when it was repeated alone. With ``set ngdebug`` every retry reported NaN at the deck's first free node (``ibias_pad``, the first pad diode or ``refp``), which moves by only 1 to 2 uV a cycle, so the named node was not the cause. Feeding the bias pin through the kit's analog pad network did not remove the stall either.

   The cause was the hold delay. Its long-channel inverter charged 75 fF of MIM, and the last accepted step (0.63 ns in the tone run) was taken while that ramp approached the squaring inverter. The next step then had to cover the hold output, the return inverter, the NAND loop, the next phase, its drivers and the comparator clock at once. Newton diverged to NaN there, and every shorter retry started from that iterate. The late-phase delay had the same kind of ramp (37.5 fF) in front of the delayed-phase and DAC select drivers.

   Both delays are now chains of long-channel inverters (0.3u/0.6u, L 0.8u) that load one another, so every edge inside them lasts 0.3 to 0.6 ns and no slow ramp drives a fast stage. The late-phase delay is three such stages and a 1u/2u output inverter. The hold delay is seven stages, which also take the place of the return inverter. The MIM capacitors are gone, so the delays no longer follow the capacitor corner. The ss_cold run at 0 V now completes, and the figures below come from ``signoff sim signoff/huitrim.toml modulator --at vin=0`` on commit 7294e64 (extracted first OTA, default trtol).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Density
        - Power
        - cm1 error
        - cm2 error
        - cm1 dip
        - ota2 input CM
        - Points a cycle
        - ngspice CPU
      * - tt
        - 0.5000
        - 250.39 uW
        - 1.96 mV
        - 0.92 mV
        - 1.20 mV
        - 0.2015 V
        - 392.9
        - 1578.5 s
      * - ss_cold
        - 0.5000
        - 200.79 uW
        - 2.42 mV
        - 1.43 mV
        - 3.11 mV
        - 0.1997 V
        - 392.1
        - 1631.5 s

   The ``clockgen`` bench gives the following on the same commit (schematic). The non-overlap is about 1 ns shorter than with the capacitor delays (2.90 ns at tt before), because the hold chain is shorter, and the delayed phases spread less over the corners.

   .. list-table::
      :header-rows: 1

      * - Condition
        - Non-overlap
        - P1D and P2D fall delay
        - Power
      * - tt
        - 1.894 ns
        - 1.097 to 1.158 ns
        - 30.7 uW
      * - ss_cold
        - 2.079 ns
        - 1.313 to 1.402 ns
        - 24.7 uW
      * - ff_hot
        - 1.853 ns
        - 1.015 to 1.061 ns
        - 38.2 uW
      * - ss 1.08 V 85 C
        - 2.758 ns
        - 1.619 to 1.712 ns
        - 24.7 uW
      * - ff 1.08 V -20 C
        - 1.735 ns
        - 1.040 to 1.104 ns
        - 24.9 uW
      * - tt 1.32 V
        - 1.684 ns
        - 0.961 to 1.012 ns
        - 37.2 uW
      * - ss, bcs passives
        - 2.079 ns
        - 1.313 to 1.402 ns
        - 24.7 uW
      * - ff, wcs passives
        - 1.853 ns
        - 1.015 to 1.061 ns
        - 38.2 uW

   On the same commit the ``switches`` bench reads 47.98 ppm with a common-mode lag of 88.9 ppm at ss_cold, and the ``comparator`` bench 4.52 ns at tt. With trtol 50 in the decks, all nine modulator runs and the tone run at tt complete as well (see the cost note under Benches).

Integrators
-----------

Settling of the C2s sampling path at ss_cold
   With 2u NMOS switches for the x1 sampling and top-plate switches, the C2s path read 164 ppm at the end of P1 at ss_cold (limit 100). The network itself settles in a few nanoseconds, but x1 still moves late in P1 while ota1 holds, and the capacitor lags it by the path's time constant. Switches of 4u halve that lag and give 58 ppm (``switches`` bench, schematic, ss_cold).

Settling at the nominal held code
   Once the loop and switch benches took the code from the trim search, the nominal sample of the first cut was held at code 5 (k near 0.9) instead of code 4, and the per-plate switch settling at ss_cold rose from 58 to 492 ppm (limit 100). The rebuilt OTAs place code 4 at k_eff 0.85, so the nominal sample is held there, and the bench now judges each capacitor pair differentially. The ``switches`` bench reads 46.6 ppm at ss_cold with a common-mode lag of 77 ppm (schematic).

Benches
-------

Settling read during the switch edge
   The first switch bench read each capacitor at the 90 % point of the falling phase. Gate feedthrough had already pulled the top plate by 3 mV there, which read as 65,000 ppm, and the falling-edge count also picked the wrong cycle after power-up. The bench now finds the phase ends from one P1 edge after 5.5 us and reads 2 ns before each switch starts to open.

ngspice stalled on the bias pin
   With the 10 uA bias source tied straight to the bias diode, the modulator runs stopped with "timestep too small" at node ibias about 6 ns after a falling clock edge, when P2 closes. The benches feed the pin as a pad does, through 1 pF and 1 kOhm, but the ss_cold runs at -0.16 and +0.16 V still stopped 26 and 51 us in. The cause was the CMFB refresh, whose capacitors were charged from the tail mirror's gate and kicked it at every phase. The CMFB now charges from a reference leg of its own, decoupled by 0.5 pF of MIM, and both ss_cold runs complete (0.2969 and 0.7031, schematic). Looser transient tolerances (trtol 50, chgtol 3e-13) still stalled there in full runs of the first-cut cells, so the modulator stays at reltol 3e-4.

Cost of the modulator and tone runs
   The inverter-chain delays of the clock generator did not make a run cheaper by themselves. At the default trtol a modulator run at 0 V took 392 time points a cycle against 361 with the capacitor delays, 87 to 89 % of them within 10 ns of a clock edge, and 1579 s (tt) and 1632 s (ss_cold) of ngspice CPU. About 170 points follow each clock edge, in bursts at the phase edges, at the delayed phase edges and at the next phase 4 to 5 ns later.

   With the stall removed, the modulator and tone decks were run at trtol 50 (``signoff sim`` of each corner and input on commit 7294e64 with trtol 50 set in both decks, extracted first OTA). Every run completed with 145 to 147 points a cycle and about half the CPU. Against the default runs the densities at 0 V are unchanged and the one at ss_cold -0.16 V is one decision in 256 lower (0.2930 against 0.2969), well inside its row. At ss_cold 0 V the idle pattern sits two decisions out of phase, and the x1 common-mode dip at ss_cold -0.16 V reads 7.79 mV against 5.67 mV. The decks now take trtol 50. A run still takes 12 to 14 minutes of CPU on a loaded machine, against the 8-minute target.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Input
        - trtol
        - Density
        - Points a cycle
        - ngspice CPU
      * - tt
        - 0 V
        - default
        - 0.5000
        - 392.9
        - 1578.5 s
      * - ss_cold
        - 0 V
        - default
        - 0.5000
        - 392.1
        - 1631.5 s
      * - ss_cold
        - -0.16 V
        - default
        - 0.2969
        - 383.0
        - 1675.2 s
      * - tt
        - -0.16 V
        - 50
        - 0.2969
        - 144.8
        - 795.7 s
      * - tt
        - 0 V
        - 50
        - 0.5000
        - 146.8
        - 736.8 s
      * - tt
        - +0.16 V
        - 50
        - 0.7031
        - 145.3
        - 841.7 s
      * - ss_cold
        - -0.16 V
        - 50
        - 0.2930
        - 145.1
        - 701.3 s
      * - ss_cold
        - 0 V
        - 50
        - 0.5000
        - 146.9
        - 697.5 s
      * - ss_cold
        - +0.16 V
        - 50
        - 0.7031
        - 145.4
        - 787.9 s
      * - ff_hot
        - -0.16 V
        - 50
        - 0.2969
        - 145.5
        - 808.7 s
      * - ff_hot
        - 0 V
        - 50
        - 0.5000
        - 146.9
        - 841.4 s
      * - ff_hot
        - +0.16 V
        - 50
        - 0.6992
        - 145.5
        - 813.4 s

   A run at trtol 20 (ss_cold, -0.16 V, same commit) stopped with "timestep too small" at node ``refp`` at 1.9 us, exactly on the rising clock edge of the third cycle. A stall at a clock edge is therefore still possible at some trtol, and the trtol 50 runs complete because of where their steps fall, which any change to the circuit or the deck can move. Rerun all nine modulator runs and the tone run after such a change.

   The tone run at tt and trtol 50 reads 0.2029 V with 145.5 points a cycle in 933.8 s, against 0.2028 V in 1844 s at the default with the capacitor delays (whole run of commit ad4ea89).

Switch bench stalls in the supply ramp at tt
   ``signoff sim signoff/huitrim.toml switches --corner tt`` stops with "timestep too small" 117.5 ns into the supply ramp, where the supply stands at 0.14 V (node ``vdd#branch`` or ``viovdd#branch``). It stops at the same instant on commit e673fe1 with the capacitor delays, so the clock generator is not the cause. The deck tightens reltol to 1e-5 and vntol to 1e-8. The switch rows are judged at ss_cold, where the bench completes. The cause has not been found.

Loop bench hold search diverged
   With cascoded sinks and sources the output common mode moves about 2000 times as far as the held control node, so the secant step of a 1 mV probe railed both outputs and then jumped far outside the supply. The bench now brackets the hold level, widening from 20 mV up to six times, and bisects up to 24 times to 1 mV, and it fails if either search ends without an answer.

Operating point of ota2 at ss_cold
   With the control node held at a fixed level, gmin and source stepping failed at ss_cold and ngspice fell back on a transient operating point, which is no DC solution (summing nodes at 0.33 V against their 0.2 V holds, outputs near 0.55 V whatever the hold). The bisection of the hold level chased that jump and ended 124 mV off. A DC sweep of the hold shows a smooth curve with the settled output common mode at about 0.663 V, so the circuit has one solution there and only the fixed-hold operating point is ill-conditioned, because the output common mode moves about 200 mV per mV of hold. The loop bench now drives the hold from a DC servo on the output common mode (gain 1000, behind a 1 F capacitor so that the AC loop stays broken at the control node), refuses any deck whose log shows the transient fallback, and checks the operating point against the settled output common mode to 1 mV. The servo and a swept fixed hold give the same margin (53.41 and 53.43 deg, ota2 P1 hold at ss_cold, schematic). ``ota2_loop`` now reads 53.43 deg at ss_cold, 48.76 deg at tt and 45.37 deg at ff_hot (``signoff sim`` of each corner, schematic).

First OTA
---------

Wide PMOS fingers carried a fraction of their current
   A 96 um single-finger PMOS tail carried 1.2 uA where 120 uA was expected, and 24 um fingers carried about half. Every PMOS is now built from 4 to 5 um fingers, as units of the bias diode.

k drifted by about 0.1 across process
   The diode used 0.7 um fingers and the cross-coupled and trim devices 0.22 um fingers. The narrow-width threshold shift differs by corner, so the cross-to-diode current ratio went from 1.05 at ss to 1.63 at ff, the gain at ss fell by about 4 dB and ff latched one code early. Diode, cross-coupled and trim devices are now built from identical 0.22u/0.3u fingers, which brings tt and ss_cold within 0.1 dB of each other at every code.

Output common mode moved with the mirror ratio
   With the output device on 0.8 um fingers the mirror ratio drifted with the corner and the output common mode sat 20 to 27 mV low at ss_cold. The same 0.22 um fingers bring the shift between tt and ss_cold to about 4 mV.

Gain short of the budget at the planned current
   The sg13_lv NMOS has a gm/gds of only about 20 at 0.3 V, and at a fixed unity-gain frequency the gain is set by CL over the output conductance. With B = 1 and the planned current the gain at k = 0.8 came out near 47 dB. NMOS bleed sinks at the mirror nodes, which take part of the input current past the diode, and a tail raised from 75 to 125 uA recovered about 3 dB, at about 70 uW more than the budget. The gain also follows (1 + k)/(1 - k) rather than A0/(1 - k), because the diode current falls as I1/(1 + k).

AC operating point far from the settled one
   With a 10 GOhm hold, junction leakage pulled the CMFB control node up by 0.12 V in the AC bench and moved the output common mode by 220 mV. The loop bench now holds the node through 1 GOhm and adjusts the hold source until the operating point's output common mode matches the value the preceding transient settled to.

Summing nodes of the loop bench drifted
   Held through 1 GOhm, the summing nodes were pulled to 0.35 V by leakage in P2 at ff_hot, so the first margin figure (43.8 deg) was taken at a wrong input common mode. The loop bench now holds them through 10 MOhm, starts its sweep at 100 kHz and fails if a summing node drifts more than 10 mV from its settled level.

Binary trim step varies with mismatch
   The smallest binary trim unit was two narrow fingers with about 15 % current sigma, so the step from code 5 to code 6 ranged from 0.038 to 0.09 over 8 seeds and the held k reached 0.94. Seven equal 0.6u/0.3u units a side, selected by a static thermometer decoder, give steps of 0.076 to 0.110 over 4 seeds at tt (``keff`` bench, schematic), which puts the step sigma near a tenth of a step rather than clearly under it.

Common-mode drift counted as settling error
   A large P2 step dragged the x1 common mode down by about 20 mV, and the CMFB took about 80 ns to restore it. The switch bench read each side of every capacitor, so this drift showed as settling error at the end of P1 where the differential output had settled. The bench now judges the differential charge and prints the common-mode lag apart, and the class-AB pull-up holds the x1 dip to 1.8 mV at tt for +0.16 V (``modulator`` bench, schematic).

k followed the input pair's conductance
   In the first cut the cross-coupled width ratio at code 5 was 1.5, and the mirror node held only because the 16u/0.13u input pair and the bleed added about 105 uS beside a diode gm near 160 uS. That conductance moves with temperature, so k moved by about half a step between -20 and 85 C and the gain yield at 1.08 V and 85 C fell to 0.83. The bleed is removed and the input pair is 8 fingers of 4u/0.3u, so its conductance is about 0.06 of gm3. k_eff reads 0.478 + 0.094 c at tt, and code 4 moves by at most 0.019 from tt over every corner and gain condition (``keff`` bench, schematic). Codes 6 and 7 still drift by up to 0.026 at ff 1.08 V 85 C, because the NMOS mirror devices lose gm/gds when hot.

Sink current followed the cascode bias
   With a fixed CMFB reference leg the sink-to-diode current ratio was 0.66 at ss_cold and 0.84 at ff_hot, because the cascoded sink sits at a Vds of 0.1 V while the diode sits at its Vgs. That would have moved the output common mode by up to 29 mV. Two units on each mirror node now copy the sink current into the reference leg through a matching cascode, which leaves 1 to 5 mV.

Second OTA undecided at held code 5 at ss_cold
   In the whole run of revision 20a8051, ss_cold sample 51 held code 5 and ota2 showed no linear region there, so it read undecided and the sample was not monostable. A rerun of that sample (trim bench, ss_cold, seed 51, schematic) gave the same result: ota2 has no linear region down to 15.6 uV and no memory at either end of its bracket. With four fixed cross-coupled units ota2 reaches the width ratio of 1 at code 5, where ota1 stands at code 4, and its smaller input pair leaves less conductance at the mirror node, so its k_eff there is closer to 1 than that of ota1. The fixed pair is now three units, which puts ota2 two trim steps below ota1 and its nominal held k inside the planned 0.7 to 0.8. In the trim rerun at ss_cold (samples 1 to 60, schematic) sample 51 holds code 5 again and ota2 is monostable there with 0.48 mV of approach difference, as is every other sample that ran.

Second OTA phase margin 42.5 deg
   The ota2 mirror node carries the gates of 33 units. Halving its tail to 20 uA and narrowing its input pair to 2u fingers lowers gm1 against gm3 and gives 48.8 deg at tt and 45.4 deg at ff_hot (``ota2_loop``, schematic). With the cross-coupled pair lowered to three units the margin is 65.4 deg at tt and 61.2 deg at ff_hot, with the P2 unity-gain frequency at 17.6 and 20.4 MHz (``ota2_loop``, schematic).

Mirror-node wiring cut the phase margin to 44 deg in the first layout
   The first drawn core placed each channel's tracks in the order in which their nets appeared. The mirror nodes then ran beside each other over the whole mirror row, with long stubs through the fourteen trim tracks, and extracted at 92 fF (``mirp``) and 75 fF (``mirn``), 38 fF of it between them, against 8 fF estimated. ``ota1_loop`` on that extraction read 44.5 deg at tt and 43.9 deg at ff_hot. The mirror tracks now lie next to the devices with ``vss`` between them, in opposite orders in the gate and source-drain channels, on a 0.8 um track pitch. That gives 55.5 fF and 58.6 fF and 51.6 deg at tt and 51.0 deg at ff_hot (``signoff run signoff/ota1.toml``, commit 39e078f, extracted). The remaining margin is about 1 deg. A mirror row with shared diffusion would halve its length and is the next step if the margin must grow.

Refresh kicks reached the bias pin through the wiring
   In the first layouts the ``ibias`` tracks of the PMOS row lay beside ``cmref`` (7 fF), which the refresh capacitors kick every cycle, and the nominal trim of the loop bench stopped three times with "timestep too small" at the bias pad node. The ``ibias`` tracks now run beside ``vdd``, which leaves 0.8 fF to any switched net. The stall did not recur in any later run, but it was not shown to come from that coupling alone.

Extracted first OTA doubled the cost of every bench
   Magic writes each finger of a multi-finger device as a transistor of its own and every coupling it finds as a capacitor, so the extracted core had 260 transistors (shorted dummies among them) and 1088 capacitors against 130 and 11 in the schematic. The ``ota1_loop`` bench took 157 s of ngspice CPU against 77 s at tt. ``make extracted`` now passes Magic's netlist through ``tools/reduce_extracted.py``, which joins parallel fingers with the same terminals back into one device with ``ng`` and drops the dummies whose terminals share one net, so every bench evaluates 130 transistors again. Every coupling capacitor is kept. The joined netlist reads 52.22 deg at ff_hot against 50.95 deg from Magic's own (``ota1_loop``, extracted), because the kit divides the gate fringe capacitance of one instance by its finger count (``cfrw = 2e-16/ng``), so ng fingers in one instance carry less fringe than ng instances of one finger. The schematic uses the same multi-finger instances. The drawn block's own configuration, ``signoff/ota1.toml``, keeps Magic's netlist, so its phase margin row is judged on the lower figure.

Phase margin at the top of the held window
   ``make window-margin`` held each of the 60 samples at its own code. At ss_cold every sample held at code 5 read below 50 deg (lowest 6.1 deg), while the nominal circuit at code 4 reads 52 to 56 deg extracted. As k nears 1 the mirror pole, (1 - k) gm3 / Cx, falls and the gain rises, so the margin collapses within one trim step. The nominal circuit reads 49.4 deg at ff 1.08 V -20 C (extracted), where its k_eff at code 4 is 0.856, among the highest of the crossings; that the same mechanism causes it has not been shown. No repair has been tried. Both are listed in ``signoff/pending``.

Production tester
-----------------

CMFB control node drifts while the clock is stopped
   After a refresh at tt the ota1 control node rose about 14 mV/ms and the output common mode fell 50 mV in 0.5 ms, and railed outputs still move about 150 mV over a 1 ms stop. The tester refreshes the CMFB before every reading and compares only readings taken after equal waits.

Lengthening the wait within a reading chased the drift
   Each longer wait added more CMFB drift, the waits grew to 1 ms, and one sample took 186 readings. The wait is now constant within one settled value, and the measured decay only lengthens the wait for the next value.

A latching code can hide at one edge of its window
   A search on a latching code lands on one edge of the latch window, so a single approach test at that crossing can miss the latch (synthetic case of a 0.3 mV window). The tester adds a memory check, approaching the far end again from the near end, and tests 50 uV either side of a crossing where the code has no linear region.

Breakpoints of a PWL changed during a transient
   A PWL changed by ``alter`` in the middle of a transient sets no breakpoints, so its edges were stepped at 10 ns. Every new vertex is registered with ``ngSpice_SetBkpt``, the step limit is 5 us because ngspice drops breakpoints within about 1 ns of each other at a 10 us limit, and the clock is altered 5 cycles at a time because longer alter lines were occasionally garbled.

Stopped-clock droop read as slow settling
   Without a refresh before every reading, the output away from balance drifted about 3 mV per 15 us at tt, the settling check learned a 200 us time constant from it, every wait grew to 1 ms and a run took 180 s. Readings are now compared with the last reading at the same delay after a refresh, or within one stop, a steady drift is not taken as a decay, and off balance the step allows for the drift that the droop probe measured.

Droop probe caught settling
   A probe read straight after a refresh saw the output still settling (46 mV in 50 us at ss -20 C), which gave a 22 us bound and 42 refreshes. The probe now starts 25 us after the refresh.

Droop at 85 C
   With the first-cut cells the common-mode droop at ff 1.08 V 85 C was 0.27 to 0.36 mV/us against 0.11 to 0.13 mV/us at tt, so the bounds were 70 to 93 us and 218 to 235 us. A bound taken at 27 C would have been three times too long there, so every simulation process measures its own.

A held code was lost to a refresh sawtooth
   In 5 of 60 samples code 5 at tt alternated between 84.8 and 79.9 mV across refreshes and was marked unusable, and the corner check then started from an undefined input. Comparing readings at the same delay after a refresh removed the sawtooth, and an unusable held code now fails the sample.

Gain follows the output common mode
   A run with 1 ms tester readings held the same code and read 52.66 dB against 53.23 dB with short readings, because its output common mode sat about 20 mV lower (about 0.03 dB per mV, first-cut cells). The two gain points are therefore taken after a full refresh.

Droop probe hid the droop at 85 C
   In a rerun of revision 20a8051 (trim bench, ff_hot at 1.08 V and 85 C, samples 1 to 55, schematic) six samples read 34.2 to 39.5 dB against 50, and all six had a refresh bound of 1000 us with 122 to 151 mV of common-mode droop over it. The probe read from 25 to 75 us after a refresh, while the output common mode was still rising back from the refresh, and that rise cancelled the droop. The gain points were then taken with the outputs far below their clocked common mode. At tt (seed 2, probe run of the trim bench deck, schematic) the common mode rises 3.2 mV in the first 50 us and then falls 72 mV/ms at balance, while a railed output falls only about 23 mV/ms. The probe now starts 50 us after the refresh, takes the faster of its two halves and is repeated at the first balance point. In the trim rerun at ff 1.08 V 85 C (samples 1 to 60, of which 57 ran and the other three were rerun alone) every sample reaches 50 dB, the lowest 58.79 dB (schematic).

Differential droop follows the common mode
   At the held code the differential output moves with the common mode through the mismatch of the two sides, about 0.08 mV for each mV at tt (seed 2) and up to 0.23 mV for each mV at tt seed 19, where the whole run read 13.6 mV over the bound. A bound set from the common-mode budget alone therefore cannot hold the 1 mV reading step, so the tester now reads the differential movement at the held code and shortens the bound until it stays within 0.7 mV. The first estimate took the movement as linear in the stop and cut the bound from 314 to 34.5 us at tt seed 19, after which the gain points of that sample took 227 refreshes and 23.65 ms of simulated time (69 s of CPU). The shortening now takes the movement as quadratic in the stop and ends at a floor of 30 us. In the trim rerun seed 19 at tt moves 0.68 mV, and ff_hot seed 4 moved 1.007 mV with the floor at 50 us and 0.57 mV over 38 us with the floor at 30 us (schematic).

Gate leakage of the output sources
   At ff 1.08 V 85 C (seed 6, probe run of the trim bench deck at code 4, schematic) the control node gains about 77 pA with the clock stopped. Of this, xm6p and xm6n carry 34 pA each as gate tunnelling current (26 pA to the source and 9 pA to the drain), and the CMFB transmission gates add about 5 pA of junction and gate current. Narrowing the transmission gate PMOS from 1u to 0.15u cut the droop by 7 %, so the gates of the output sources set it. The output common mode falls 256 mV/ms there and the differential output 0.13 mV/us at 70 mV off balance. At balance the movement is smaller, but in the trim rerun 3 of 57 samples at ff 1.08 V 85 C still moved more than 1 mV with the bound at its 50 us floor (at most 5.63 mV, seed 10). A trial with xm6p and xm6n at 9u/0.5u and the reference diode at 4u/0.5u, which keeps the mirror ratio, halved the common-mode droop and cut the differential droop six times (same run). It is not adopted, because ota1 is being drawn and the modulator rows have not been run with it.

Hysteresis read at ss_cold sample 9
   In the whole run of revision 20a8051 ota1 at held code 4 of ss_cold sample 9 read 56 mV of approach difference with a bound taken from the railed probe. With the bound taken at balance the same sample reads 0.69 mV for ota1 and 1.40 mV for ota2 and is monostable (trim bench, ss_cold, seed 9, schematic, before the ota2 change; 0.70 and 1.01 mV after it), so the hysteresis was common-mode droop between the two approaches.

Cost of a trim run
   A trim run's cost is set by its time points, and most of them follow clock and input edges: a refresh cycle takes about 36 points and an input step about 15. A 10 us step limit kept every edge and cut the points of a search by 12 % against 5 us (tt, seed 2, schematic), but ngspice then stopped with a timestep too small at node ibias in 3 of 60 runs at ff 1.08 V 85 C (seeds 9, 14 and 16, each just after a latching code was set), so the limit stays at 5 us. At 20 us ngspice dropped 19 edge vertices and at 100 us 225, and slower clock or input edges and a looser reltol added points. With refreshes of two and four cycles, and a floor on the decays from which the tester learns a time constant, code 4 of seed 4 at tt read as unusable, so the tester keeps 3 and 5 cycles and learns from every decay. A code without a linear region now ends its search on the slope of its bracket, and the search skips the latch test there. At ff 1.08 V 85 C seed 3 this cut the run from 41,400 to 9,300 time points. It also moved that sample's held code from 5 to 4, because code 6 rose at 17,000 across 25 uV, where the earlier search had found two points inside a window narrower than the tester resolution.

Trim deck stalled at the bias pin
   In the trim rerun the ota2 deck of ss_cold sample 28 stopped with a timestep too small at node ibias 0.39 us into the supply ramp, where the bare 10 uA source drove the bias diode before it conducted. The trim deck now feeds the pin through 1 kOhm with 1 pF at the pad, as the modulator bench does, and the sample then runs to the end (gain 67.13 dB, monostable, 0.66 mV of droop).
