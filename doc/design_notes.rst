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

First OTA flicker noise reaches the input
   The first integrator samples on C1s with its top plate at vcm in P1 and at the summing node in P2, with no chopping and no correlated double sampling, so the first OTA's low-frequency input noise adds to the modulator input with unit weight. Its PMOS input pair and mirror fingers were sized without a noise analysis, and their flicker noise on its own holds the estimated in-band SNR below the 76 dB of the SNDR row (an estimate outside the project's benches, which run no .noise analysis). No fix is made yet; the row is listed as ``huitrim:spec:sndr``.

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

   The whole run of commit 08f0423, whose first OTA has the shared-diffusion drawing, showed the same risk at trtol 50. The tt run at -0.16 V stopped with "timestep too small" at 10.7 us, on the breakpoint that starts a rising clock edge, after 1313 Newton iterations at that time point, and with ``set ngdebug`` ngspice reports node ``ibias_pad`` as NaN. Repeated alone on the same deck it stops at the same instant, while the same deck at the default trtol runs past it to 12 us. The other eight runs of that check completed. The repair left to try is at the device that first turns NaN, which ngspice does not name. Its rows stay listed.

   The tone run at tt and trtol 50 reads 0.2029 V with 145.5 points a cycle in 933.8 s, against 0.2028 V in 1844 s at the default with the capacitor delays (whole run of commit ad4ea89).

Switch bench stalls in the supply ramp at tt
   ``signoff sim signoff/huitrim.toml switches --corner tt`` stops with "timestep too small" 117.5 ns into the supply ramp, where the supply stands at 0.14 V (node ``vdd#branch`` or ``viovdd#branch``). It stops at the same instant on commit e673fe1 with the capacitor delays, so the clock generator is not the cause. The deck tightens reltol to 1e-5 and vntol to 1e-8. The switch rows are judged at ss_cold, where the bench completes. The cause has not been found.

Loop bench hold search diverged
   With cascoded sinks and sources the output common mode moves about 2000 times as far as the held control node, so the secant step of a 1 mV probe railed both outputs and then jumped far outside the supply. The bench now brackets the hold level, widening from 20 mV up to six times, and bisects up to 24 times to 1 mV, and it fails if either search ends without an answer.

Operating point of ota2 at ss_cold
   With the control node held at a fixed level, gmin and source stepping failed at ss_cold and ngspice fell back on a transient operating point, which is no DC solution (summing nodes at 0.33 V against their 0.2 V holds, outputs near 0.55 V whatever the hold). The bisection of the hold level chased that jump and ended 124 mV off. A DC sweep of the hold shows a smooth curve with the settled output common mode at about 0.663 V, so the circuit has one solution there and only the fixed-hold operating point is ill-conditioned, because the output common mode moves about 200 mV per mV of hold. The loop bench now drives the hold from a DC servo on the output common mode (gain 1000, behind a 1 F capacitor so that the AC loop stays broken at the control node), refuses any deck whose log shows the transient fallback, and checks the operating point against the settled output common mode to 1 mV. The servo and a swept fixed hold give the same margin (53.41 and 53.43 deg, ota2 P1 hold at ss_cold, schematic). ``ota2_loop`` now reads 53.43 deg at ss_cold, 48.76 deg at tt and 45.37 deg at ff_hot (``signoff sim`` of each corner, schematic).

k_eff bench solved every point by transient
   The first k_eff bench left the CMFB control nodes without a DC path, so each of its 33 operating points a run failed gmin and source stepping and was taken from ngspice's transient fallback, with both OTAs' outputs near 1.1 V. A run took about 200 s. The control nodes are now held by a servo on the output common mode (as in the loop bench), the deck stops if either output common mode is more than 1 mV from 0.3 V, and each code takes one operating point and one AC point at 1 kHz: a test current into mirp gives k_eff = -v(mirn)/v(mirp), and an inductor of 1 GH holds the two nodes together in the operating point and is open at 1 kHz. The k_eff figures moved by at most 2e-4 (tt, extracted first OTA), no point falls back, and a run takes about 21 s (``signoff sim`` of keff at tt, ss_cold and ff_hot with their gain conditions, 146 s of CPU for seven runs).

Cost of a modulator time point
   A 32-cycle modulator run (tt, 0 V, extracted first OTA, reltol 3e-4) took 12,917 accepted and 4,844 rejected time points and 73,540 Newton iterations in 185 s, of which 162 s went to loading the devices and 15 s to factoring the matrix. With ``itl4`` at 40 the points and iterations were the same, so the rejected points come from the truncation error and not from Newton failures. ``bypass``, ``abstol`` 1e-10 and ``vntol`` 1e-5 each changed the points and iterations by under 2 %. The schematic first OTA took 172 s, so the extracted couplings cost about 8 %. KLU halves the factoring time, and a full run at tt and 0 V took 1304 s with it (106,976 points, density 0.5000). The trapezoidal method took a third fewer points (72,154 points and 1040 s for the full run, density 0.5000, start-up errors within 0.15 mV of the gear run), but with the clock generator's MIM hold delays the ss_cold run at 0 V then stopped with "timestep too small" 3.3 us in, 5 ns after a clock edge, so the benches keep the gear method. These runs were made on decks copied from ``signoff sim`` with the changed option, not through ``signoff``. With the inverter-chain delays and trtol 50, KLU took the same time points as the default solver (42,601 at tt and 42,623 at ss_cold, both at 0 V) and no less CPU on a loaded machine (813 and 777 s against 737 and 698 s), and the ss_cold density came out at 0.4961 against 0.5000, so the benches keep the default solver.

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
   ``make window-margin`` held each of the 60 samples at its own code. At ss_cold every sample held at code 5 read below 50 deg (lowest 6.1 deg), while the nominal circuit at code 4 reads 52 to 56 deg extracted. The nominal circuit also reads 49.4 deg at ff 1.08 V -20 C (extracted), where its k_eff at code 4 is 0.856. Both are listed in ``signoff/pending``.

   The loop is a two-pole loop. The table gives the loop bench at a fixed code (``python3 -m huitrim.loop_bench ota1 --code N`` through ``signoff sim``, schematic unless the corner says extracted) for the P1 hold configuration, which has the lower margin. The mirror pole is taken from a rational fit of the loop gain.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - k_eff
        - Unity-gain frequency
        - Phase margin
        - Mirror pole
      * - tt
        - 4
        - 0.850
        - 48.4 MHz
        - 64.3 deg
        - 98 MHz
      * - tt
        - 5
        - 0.940
        - 69.1 MHz
        - 27.9 deg
        - 40 MHz
      * - ss_cold
        - 4
        - 0.858
        - 43.8 MHz
        - 67.0 deg
        - 100 MHz
      * - ss_cold
        - 5
        - 0.949
        - 65.9 MHz
        - 27.1 deg
        - 36 MHz
      * - tt, extracted
        - 4
        - 0.850
        - 43.4 MHz
        - 52.9 deg
        - 57 MHz
      * - tt, extracted
        - 5
        - 0.940
        - 54.9 MHz
        - 19.3 deg
        - 24 MHz

   Code 6 (k_eff 1.030 at tt, 1.040 at ss_cold) latches, and the loop bench refuses its loop gain at both corners because the phase at 100 kHz shows positive feedback. An AC test signal at the mirror nodes gives 79 fF and 367 uS a side at tt, so G / (2 pi Cx) is 735 MHz and the mirror pole is 110 MHz at code 4 and 42 MHz at code 5, as the fit found. The drawn block gives 130 fF and 448 MHz (extracted). As k rises the crossover f_u rises and the mirror pole p2 falls, while f_u (f_u^2 + p2^2)^1/2 stays between (69 MHz)^2 and (74 MHz)^2 over the schematic runs and near (57 MHz)^2 drawn. A margin of 50 deg needs a mirror pole of at least 0.95 times that figure, so 1 - k must be at least 0.095 on the schematic and 0.12 when drawn. The miss at ff 1.08 V -20 C has the same cause. There the input pair is faster and the figure rises to (63.5 MHz)^2, so the 49.38 deg at code 4 comes with a crossover of 51.1 MHz and a mirror pole of 60 MHz where 61 MHz is needed (``ota1_loop`` at that crossing, extracted). The plan's 50 deg at k = 0.95 would need G / Cx about four times higher.

   Sample 36 shows the other side. The tester holds it at code 5 on the schematic, because code 6 reads linear at tt with a gain near 80 dB and code 7 latches. At code 5 its loop reads 11.0 deg at tt and 6.3 deg at ss_cold (loop bench run alone on the header of seed 36, schematic), with mirror poles of 20 and 12 MHz, which is what k of 0.97 and 0.98 would give. The ``keff`` bench on the same seed reads code 5 at 0.936 and code 6 at 1.020 at tt (0.943 and 1.028 at ss_cold), so the held code comes far closer to latching in the loop than the static ratio and the 0.09 step suggest.

   The collapse below 30 deg therefore comes from a held k near 1, a window fault. The misses between 40 and 50 deg come from the compensation, which holds 50 deg only up to k of about 0.88 once drawn. On the drawn block the present tester holds sample 36 at code 4 instead. Run alone on the header of each seed (``--sample-code`` at ss_cold, extracted), samples 1, 2, 7 and 36 all hold code 4 and read 62.2, 66.4, 43.4 and 52.6 deg, with unity-gain frequencies of 29.9, 27.4, 40.9 and 35.4 MHz.

Trim step and mirror size trials
   Four changes were tried against this shortfall and none was kept, so ``cells/ota1.spice`` is unchanged. The layout script now takes the unit counts of the mirror and sink rows from the schematic, so each trial was drawn and extracted with LVS matching.

   A diode and sink of 7 units and a fixed cross-coupled pair of 3 units give a step of 0.116 and k_eff of 0.839 at code 4 (mirror admittance at tt, schematic). Code 4 then reads 0.821 at ff 1.08 V 85 C, below the 0.83 of the ``keff_held_gain_conditions`` row. An input pair of 0.4u lowers its conductance and brings code 4 to 0.849 at tt and 0.832 to 0.855 at the gain conditions. With that pair sample 36 holds code 4 and reads 59.4 deg at ss_cold (schematic). Drawn, though, the nominal circuit's code 5 (k_eff 0.966) showed no linear region down to 16.6 uV in the tester, so it was held at code 3 and ``ota1_loop`` read 22.9 MHz at tt and 19.6 MHz at ss_cold against 25 MHz (extracted).

   A diode and sink of 8 units, a fixed pair of 4 units, one CMFB reference tap a side and the 0.4u input pair give a step of 0.102, k_eff of 0.855 and 0.957 at codes 4 and 5 (tt, schematic) and 51.3 and 53.2 fF of mirror wiring. The nominal circuit holds code 4 and ``ota1_loop`` reads 53.3 deg and 36.8 MHz at tt, 56.3 deg and 33.6 MHz at ss_cold and 52.8 deg and 38.4 MHz at ff_hot, at 171.2 uW (extracted). The sampled margin at ss_cold moves as the table shows (``--sample-code``, extracted, samples 1 and 2 through ``signoff sim tools/window_margin.toml ota1_loop_sample --corner ss_cold --samples 2``). The larger step lowers the whole held window, so samples 1 and 2 drop to code 3 and their unity-gain frequency to 21.7 MHz.

   .. list-table::
      :header-rows: 1

      * - Sample
        - Present design
        - 8-unit mirror
      * - 1
        - code 4, 62.2 deg, 29.9 MHz
        - code 3, 74.2 deg, 21.7 MHz
      * - 2
        - code 4, 66.4 deg, 27.4 MHz
        - code 3, 74.3 deg, 21.7 MHz
      * - 7
        - code 4, 43.4 deg, 40.9 MHz
        - code 4, 59.1 deg, 32.3 MHz
      * - 36
        - code 4, 52.6 deg, 35.4 MHz
        - code 4, 51.5 deg, 36.2 MHz

   Mirror devices of 0.2u instead of 0.3u raise G / (2 pi Cx) from 735 to 925 MHz at code 4 (tt, schematic), but k_eff falls to 0.827 at code 4 and 0.998 at code 6 at ff_hot even with the 0.4u input pair, which breaks the ``keff_held`` and ``keff_latch_code`` rows.

   A free track on each side of the mirror tracks in the mirror and sink channels made the channels taller and the trunks longer. The mirror wiring went from 55.5 and 58.6 fF to 50.9 and 71.1 fF (``mirp`` and ``mirn``, joined extraction), so the change was dropped.

   The trim step only slides the held window between the margin at its top and the unity-gain frequency at its bottom. A repair must raise G / Cx. Sample 7 needs about 1.4 times the present value for 50 deg at its held code, because the mirror pole grows with G / Cx and the crossover only with its square root. That means a drawn mirror node near 92 fF a side instead of 130 fF, and the 51 fF that the wiring adds is the largest part that can go. A mirror row with shared diffusion is the next step.

Shared-diffusion mirror and sink rows
   The mirror and sink rows are now drawn with shared diffusion. Neighbouring unit fingers share a strip wherever their facing terminals are on one net, and neighbouring gates on one net share a poly bar and a single stub. ``tools/ota1_layout.py`` picks the order within each slot and the direction of each finger by dynamic programming, so the mirror row breaks only at the seven trim sources, which must stay off every other device, and beside the end dummies. The sink row breaks only beside its class-AB and reference taps. The mirror row shrank from 57 to 34 um. The channels of both rows now lie against their devices and their tie, the PMOS row moves below the sink row, and the mirror trunks run down through the rows inside the span of every mirror track. Each trunk is then 36 um long instead of 62 um, and no mirror track reaches out to the trunk column at the left edge.

   ``tools/mirror_capacitance.py`` sums every extracted capacitor on a net and adds the zero-bias drain and source junctions of the kit's lv models from each device's as, ad, ps and pd. The junctions are an estimate at zero bias, and gate capacitance is left to the models. The table gives the joined extraction (``make extracted``) of commit 4d4b4dc and of the shared rows.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Commit 4d4b4dc
        - Shared rows
      * - Wiring of ``mirp``
        - 55.5 fF
        - 35.2 fF
      * - Wiring of ``mirn``
        - 58.6 fF
        - 35.2 fF
      * - Of it between ``mirp`` and ``mirn``
        - 7.8 fF
        - 7.4 fF
      * - Of it from ``mirp`` and ``mirn`` to ``tail``
        - 7.1 fF, 7.9 fF
        - 5.1 fF, 5.6 fF
      * - Junctions of each node
        - 12.8 fF
        - 10.6 fF

   A node therefore carries 22 to 26 fF less, which takes the drawn mirror node from about 130 fF to about 106 fF, or G / Cx up by about 1.2 times. The schematic's junction sizes of the unit-finger devices were set to those that Magic reports for the shared rows. The tracks were also tried on a 0.6 um and a 1.0 um pitch in the shared rows, which gave 38.7 and 34.8 fF, so the 0.8 um pitch stays.

   .. list-table::
      :header-rows: 1

      * - Bench and corner
        - Commit 4d4b4dc
        - Shared rows
        - CPU, shared rows
      * - ``ota1_loop`` tt
        - 52.89 deg, 37.23 MHz
        - 56.37 deg, 38.54 MHz
        - 85 s
      * - ``ota1_loop`` ss_cold
        - 55.73 deg, 34.13 MHz
        - 59.18 deg, 35.25 MHz
        - 84 s
      * - ``ota1_loop`` ff_hot
        - 52.22 deg, 38.88 MHz
        - 55.66 deg, 40.29 MHz
        - 99 s
      * - ``ota1_loop`` ff 1.08 V -20 C
        - 49.38 deg, 44.29 MHz
        - 52.74 deg, 46.08 MHz
        - 97 s
      * - ``ota1_loop`` tt, Magic's own netlist (``signoff/ota1.toml``)
        - 51.61 deg, 36.69 MHz
        - 54.85 deg, 37.98 MHz
        - 163 s
      * - ``ota1_loop`` tt, code 5 forced
        - 19.35 deg, 49.51 MHz
        - 20.95 deg, 53.98 MHz
        - 78 s
      * - ``ota1_loop`` ss_cold, code 5 forced
        - 18.63 deg, 47.51 MHz
        - 20.11 deg, 52.03 MHz
        - 81 s
      * - ``keff`` tt, k_eff of ota1 at codes 4 and 6
        - 0.850094, 1.0297
        - 0.850094, 1.0297
        - 61 s

   Each ``ota1_loop`` figure is the phase margin of P1 hold, the worse configuration, and the lower unity-gain frequency, which is that of P2 integrate (``signoff sim signoff/huitrim.toml ota1_loop --corner CORNER``, joined extraction unless the row says otherwise, CPU from ``/usr/bin/time``). The nominal search holds code 4 at every corner. The forced codes come from the loop bench module with ``--code 5`` on the header of the same run. Both layouts are the drawing of the named commit and of the shared rows, each with its own extraction. The shared rows gain about 3.4 deg at code 4 and hold 50 deg at ff 1.08 V -20 C, which was the nominal circuit's miss. At code 5 they gain only 1 to 2 deg, because there the mirror pole is set mostly by 1 - k. k_eff does not move, and the ``keff_held`` (0.83 to 0.87) and ``keff_latch_code`` (above 1) rows still hold at tt.

   Sample 7 cannot be compared sample for sample. The kit's mismatch draws follow the order of the instances in the netlist, and Magic writes the redrawn core in another order, so seed 7 is another circuit on the new netlist (its code 4 balances at 4.56 mV instead of 2.34 mV). Run alone on the header of seed 7 at ss_cold (``--sample-code``, joined extraction), the old netlist still holds code 4 at 43.44 deg and 40.85 MHz. The new netlist latches at code 6, shows no linear region at code 5 and holds code 3 at 73.69 deg and 25.38 MHz. The gain in G / Cx falls short of the 1.4 times that sample 7 needs, so the ss_cold misses of ``signoff/pending`` cannot be taken as cleared without a new ``make window-margin`` run.

   Magic run on clipped windows of the shared-row drawing puts about 7 fF of the ``mirp`` wiring in the input pair's channels, 11 fF in the mirror row's gate channel with its poly bars, 9 fF in the mirror row's source-drain channel and 7 fF in the sink row's gate channel. Most of it goes to the substrate and ``vss``, so what is left scales with the length of the rows. A further cut of that size needs shorter rows, for example the mirror row folded into two half rows about one gate channel.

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

Two trim samples without a figure on the redrawn core
   The redrawn first OTA draws new mismatch for each seed, because Magic writes its devices in another order. In the whole run of commit 08f0423 two of the 180 runs of the monostable and droop rows gave no figure. At tt the trim transient of sample 36 stopped with "timestep too small" at 672.8 us in ota2's corner check (node ``ibias_pad``). At ff_hot sample 1 was held at code 3, and no two-point gain of ota1 kept both outputs in the window (gains of 137 to 255 from steps of 118 uV), so the sample printed monostable 0. The cause of either has not been found, and both rows are listed.

Breakpoints and halts of the trim transient
   Every breakpoint makes ngspice restart at a tenth of its step and regrow it by doubling. The trim transient had a breakpoint at each of the six clock vertices of a cycle, at both ends of an input step and at every halt, and it halted wherever the tester changed a source or split a stop. The bench now writes the clock, trim and input schedules ahead of the transient and halts only where the tester reads an output. It reads every schedule back from ngspice, because ngspice cuts a command line near 1 kB without an error (a schedule of 1060 characters came back three values short, with its last value wrong). Only the two ends of each falling clock ramp and the start of an input step are breakpoints, and ``missed_edges`` counts those. A 3-cycle refresh then takes 107 points against 123 at the same 0.33 s of CPU, because the points saved are the cheap ones of the regrowth (tt sample 1, code 4, extracted first OTA). On samples 1 and 2 at tt, ss_cold and ff_hot with their gain conditions (``signoff sim`` of the trim bench, commit 988660c against e673fe1, extracted first OTA) a run took 10 % fewer time points and 30 s of CPU on average against 34 s, on a loaded machine. The held code, ``gain_ok`` and ``monostable`` were unchanged, the gain moved by at most 0.01 dB and the droop by at most 0.001 mV. The bench module run on the ff 1.08 V 85 C header of ``signoff sim`` with seeds 9, 14 and 16 agreed to 0.02 dB and 0.004 mV.

   Two further cuts moved the printed figures and were not kept. Framing only the start of each falling ramp saved another 27 % of the points of a search but moved the gain at tt sample 1 by 0.06 dB. A 10 us step limit saved 12 % more and finished the three ff 1.08 V 85 C seeds that had stalled at that limit before, but seed 16 then found a longer refresh bound (43.8 against 36.8 us) and its droop moved from 0.58 to 0.67 mV. The refresh cycles that the tester asks for still set the cost. A 3-cycle refresh takes 0.33 s of CPU and a 480 us stop 0.17 s, so a 1 ms reading at a 480 us bound costs about 1.3 s, and a run takes 20 to 43 s against the 10 s target.

Refresh length
   The plan refreshes the CMFB with at least 10 clock cycles, and the tester uses 3 before a reading and 5 at a code change, a droop reading or a gain point. With 10 cycles for every refresh, samples 1 and 2 at ss_cold held the same code 4, stayed monostable, and read 63.35 and 64.72 dB against 63.36 and 64.73 dB and a droop of 0.641 and 0.648 mV against 0.642 and 0.651 mV (the trim bench module run alone on the ``signoff sim`` headers of both samples, commit 8184bfe with the cycle counts changed, extracted first OTA). Each run took about 46 s of CPU against 32 s, so the tester keeps its shorter refreshes. The comparison covers two samples at one corner only.

Trim bench solver settings
--------------------------

ota2 deck stopped on an input step
   In the whole run of commit 08f0423 the ota2 deck of tt sample 36 stopped with "timestep too small" at 672.768 us. The trim bench module of that commit, run alone on the sample's header with the extracted first OTA, stops at the same instant. The stop falls on the breakpoint that starts an input step of the approach test. Saved with every node, the deck shows no node outside its physical range and no NaN over its last 40 accepted points, and the last step before the breakpoint was 3.55 us long, so the failure starts from a converged state. With ngspice's debug output on, the first Newton solve after the breakpoint already returns NaN at every node, and after the stop every capacitor current is NaN. The device that first turned NaN therefore cannot be named from node data, and ``ibias_pad`` is only the deck's first free node. Nothing in the deck points at a cell. The same deck completes at the default tolerances (2286 points), with trtol 50 alone (1342 points) and with chgtol 3e-13 alone (1270 points), and the last two read the balance point within 0.1 uV and the approach difference within 0.03 mV of the default run. With trap at both loose tolerances it completes too, but its approach difference changes sign (+1.27 against -1.05 mV). The trim decks now run gear at reltol 1e-4 with chgtol 3e-13 and the default trtol (commit 6361d59). The tester of commit 77b5d57 takes another path through this sample and did not stop at trtol 50 either, so the sample alone cannot show the repair. The 55 runs of this setting recorded under "Trim bench at the default truncation tolerance" in the runs outside CI all complete.

Close bracket read as no linear region
   With the tester of commit 77b5d57, ss_cold samples 1 and 4 and three tt runs at 1.08 V read ota1 undecided at their held code in the corner check and printed monostable 0 (``signoff sim`` with 6 samples, extracted first OTA). Two search points had bracketed the balance point 9 to 18 uV apart, both inside the output window, with less than the 20 mV of output rise that a slope needs. The bracket was narrower than the tester resolution of 20 uV, so the search stopped as if the code had no linear region. Two bracket ends inside the window are a linear region, so the search now widens them like any close pair (commit 45ed526). In the rerun on commit 6361d59 each of those runs reads a gain and is monostable.

Cost of the default truncation tolerance
   At the default trtol a refresh cycle takes about 54 points against 37 at trtol 50, an input step 24 against 15, and 17 % of the points of a search are rejected (846 of 4906 in the code search of tt sample 2). The table gives the trim bench module run on the ``signoff sim`` header of tt sample 2 with only the option line changed (commit 6361d59, extracted first OTA, loaded machine).

   .. list-table::
      :header-rows: 1

      * - Options
        - Search points
        - ota2 points
        - Gain
        - ota2 approach difference
        - Droop
        - CPU
      * - gear, defaults
        - 12,533
        - 2,708
        - 63.03 dB
        - 0.698 mV
        - 0.4447 mV
        - 58.9 s
      * - gear, chgtol 3e-13 (kept)
        - 6,293
        - 1,470
        - 63.03 dB
        - 0.707 mV
        - 0.4426 mV
        - 26.8 s
      * - gear, trtol 15, chgtol 3e-13
        - 5,139
        - 1,201
        - 63.03 dB
        - 0.528 mV
        - 0.4428 mV
        - 21.7 s
      * - trap, chgtol 3e-13
        - 5,482
        - 1,347
        - 63.05 dB
        - 0.770 mV
        - 0.4423 mV
        - 21.9 s
      * - gear, trtol 50, chgtol 3e-13 (commit 77b5d57)
        - 4,697
        - 1,193
        - 63.04 dB
        - 0.677 mV
        - 0.4444 mV
        - 18.6 s

   On a tester that walked the codes upward from code 5, the same sample read a droop of 0.5295 mV at the defaults, 0.5331 mV with chgtol alone and 0.6043 mV at trtol 50. That walk read two codes where the bisection reads three, but the two it skips are the cheap ones, so a code search took 3,431 points against 3,688, and the typical search with its gain took more. It was not kept. Clock edges of 1, 3 and 6 ns gave 157, 153 and 150 points over three refresh cycles, so the edge rate does not set the cost. The points follow the circuit's response in the 15 ns after each phase change.

Second OTA settling
-------------------

Second OTA slow at the bottom of its held window
   With the nominal circuit forced to code 3, the switch deck read 174.0 ppm at ss_cold on C2s at the P2 end (``switches_code3``, commit 8548498, extracted first OTA, schematic ota2), against 100 ppm. ota2's k_eff is about 0.58 there, so its Gm of gm1 / (1 - k) is about a quarter lower than at code 4. The ota2 summing node, kicked to 64.8 mV differential 5 ns into P2, still fell by about 15 uV every 10 ns at the phase end, and C2s followed it through the summing switch. The tail is now 40 uA (twice the first drawing) with an 8u pair at the same current density, and the loads are 1.2 pF a side. The same deck then reads 38.1 ppm, on C2d at the P2 end, with C2s at 25.9 ppm. ota2 draws 91 uW at tt, against 50 uW before and 55 uW in the plan's budget, because its current sets the speed that the bottom of the window needs. The modulator draws 289.7 uW at tt against its 500 uW limit (``modulator`` at 0 V, commit 2f7283a, extracted first OTA), and the ota2 input common mode reads 0.199 V there and at ss_cold.

   Two other sizes were tried. A 60 uA tail with a 12u pair and 1.5 pF loads read 46.5 ppm, drew 100 uW at ss_cold against 40 uW, and lost about 7 dB of gain, because its output conductance rose with the current (the summing node held 0.81 mV against 0.37 mV at the end of the same P2). The 40 uA tail with the 1 pF loads of the first drawing read 41.9 ppm but only 45.0 deg at code 5 in the P1 hold at ff_hot, against 48.6 deg with 1.2 pF.

Settling deck crawled through the supply ramp
   With the bias pad's antenna diodes of the switch deck, the settling deck at ss_cold took more than a minute of CPU for the first 0.5 us of its supply ramp at the configuration's reltol of 1e-4, and had not reached 2.3 us after 10 minutes. At reltol 1e-5 it ran (72.9 s of ngspice CPU, 6,479 time points) and at 2e-6 it stopped at 0.107 us with "timestep too small". The switch deck stops the same way in its ramp at ss, 1.08 V and 85 C. These diodes stay reverse biased in normal operation, so the settling deck places them as their junction capacitance at that bias (90 fF on the pad, 4 fF on the pin) and keeps the rppd resistor. It then runs at the configuration's reltol with vntol 1e-8, in 39.9 s of ngspice CPU. The worst residual reads 224.2 ppm there, against 226.0 ppm at reltol 1e-5 and 227.2 ppm at 2e-6 (the same deck without diodes, ss_cold, commit 124e8c3), and no other figure moves by more than 0.3 ppm. With the diodes at reltol 1e-5 it read 226.1 ppm.

   A 10 ns step limit in place of the 1 ns that the print step sets took more rejected points, saved about 10 % of the CPU and moved the residuals by up to 12 ppm, so the 1 ns limit is kept.

Slow tail on both integrator outputs
   The settling bench shows that x1 and x2 are still moving at the end of P2 at ss_cold, although each capacitor has settled against its own terminals. At the held code 4, x1 sits 22.6 uV from its final value 95 ns into the first P2 after a 90 mV step, and that distance falls to 6.4 uV after 200 ns and 2.1 uV after 300 ns. That is a time constant near 90 ns, far slower than either loop. x2 shows the same tail at about half the size. The switch deck sees the same thing as a summing node and a C1s plate that still move by about 0.1 uV/ns at the P2 end. Because the switch rows compare each plate with its instantaneous terminals, they cannot see this tail.

   The tail follows the common mode. In the same P2 the x1 common mode dips by about 15 mV in the first 20 ns, the summing-node common mode and the CMFB control node move with it, and at the normal phase end the x1 common mode is still 8.5 mV from its final value. It then recovers with the same time constant as the differential tail (7.3, 5.6 and 4.2 mV at 120, 160 and 200 ns), and the differential distance stays near 2.6e-3 of it, so about 0.26 % of the common-mode error appears differentially (a copy of the settling deck saving the ota1 nodes, ss_cold, commit f17e3ca). The differential tail is therefore the slow recovery of the first OTA's CMFB after the P2 kick, converted to differential mode at a large x1. The x2 common mode was not saved. The repair, a faster common-mode recovery in P2 or less common-mode kick, has not been made.

Modulator transient decks
-------------------------

Stalls on a rising clock edge
   The modulator decks stopped with "timestep too small" on the first step after the breakpoint of a rising clock edge: CI's tt run at -0.16 V at 10.7 us and the run at ss, 1.08 V, 85 C, -0.16 V at 1.9 us (commit c404996). At the last accepted point every node is inside its range, and ``set ngdebug`` reports NaN on every node from the first attempt of the next step, so every shorter retry fails too and the node that ngspice names is only the deck's first free node. Each change to the deck, the step limit, the method or the linear solver moved the stop to another edge. Two causes were found and removed, each shown by a deck that stopped and then ran past the stop with only that cause removed, and a third stop remains.

   The bias pad's ESD diodes. With KLU the ss 1.08 V 85 C deck still stopped at 1.9 us but named the diode ``d.xpaddn1.d1`` (``darea``). Copies of the kit's diode models without their 700 ns transit time, or without their series resistances, stopped there too. A copy without the breakdown parameters (bv, ibv, nbv) ran on past 4 us. The decks now represent each diode by its junction capacitance, because every one of them stays in reverse bias (see Bias pad network below). With KLU and the kit's diodes the tt deck ran past its 10.7 us edge to 11.5 us, so that stop was not shown to come from the diodes.

   The clock loop's stack node. In the three stops whose last nanoseconds were saved (tt at 10.7 us with the diodes and at 41.1 us without them, ss 1.08 V 85 C at 1.9 us) the lowest node of the circuit was ``xdut.xclk.xloop1.mid``, the node between the two NMOS of the non-overlap NAND, at -75 to -94 mV. The clock drove the upper NMOS and the hold chain's return the lower one, so the node floated during the clock's low half and the return's falling edge kicked it below vss. A 1 MOhm test resistor from that node to vss let three stopping decks run past 10 us: ss_cold +0.16 V with trap at trtol 50 (stopped at 6.9 us), tt -0.16 V with trap, KLU and a 40 ns step limit (6.9 us), and ss 1.08 V 85 C -0.16 V with gear at the default trtol (1.7 us). Both loop NANDs now take the clock on the lower NMOS and the return on the upper one. The logic is unchanged, and the node is held at vss or charged from the output, so it no longer falls below vss. The non-overlap is 1.891 ns at tt, 2.075 ns at ss_cold and 1.852 ns at ff_hot (``signoff sim signoff/huitrim.toml clockgen --corner C``, commit 91600c8, schematic).

   A stop that remains. With the new loop the ss 1.08 V 85 C run at -0.16 V still stops at 6.9 us and the ss_cold run at -0.16 V at 50.3 us (commit 91600c8, extracted first OTA), again on the first step after a rising clock edge, with no node below -16 mV at the last accepted point. Two trials only moved the stop. With 1 pF on ``clk``, as on the other pads, the ss 1.08 V 85 C run stopped at 13.5 us and the ff_hot run at -0.16 V, which completes without it, at 4.4 us (commit 2a40b9a), so that load was taken out again. A 0.1 fF shunt on every node (``cshunt``) stopped the ss 1.08 V 85 C deck at 4.7 us. The cause of this stop has not been found, and it is listed as pending. In the whole run of commit 38cb64e, after the second OTA was resized, the ss_cold run at -0.16 V completed and the tt run at 0 V stopped at 36.9 us instead, in the same way (first step after a rising clock edge, node ``refp`` named). The trim deck of tt sample 59 stopped at 475.3 us on an input step of ota2's corner check, although the trim decks run at the default trtol.

Bias pad network
   The decks feed the bias pin through the ESD network of the kit's analog pad: two primary diodes to each pad ring rail, rppd in front of the pin and two secondary diodes there, with 1 pF on the pad. In operation the pad sits at 0.47 to 0.51 V and every diode is reverse biased, so each one is represented by its junction capacitance, taken from the kit's ``dantenna`` and ``dpantenna`` models at 0.5 V on the pad and 27 C (ngspice operating point of the models alone). The leakage is left out, because the six diodes leak less than 0.5 nA at 85 C, 50 ppm of the 10 uA bias.

   .. list-table::
      :header-rows: 1

      * - Diode
        - Size
        - Capacitance
        - Over 0.45 to 0.65 V, -20 to 85 C
      * - Primary n (two, to vss)
        - 1.26 x 27.78 um
        - 28.9 fF
        - 27.1 to 30.3 fF
      * - Primary p (two, to iovdd)
        - 1.26 x 27.78 um
        - 18.7 fF
        - 18.3 to 19.2 fF
      * - Secondary n (to vss)
        - 3.1 x 0.64 um
        - 1.74 fF
        - 1.62 to 1.89 fF
      * - Secondary p (to iovdd)
        - 0.64 x 4.98 um
        - 1.87 fF
        - 1.83 to 1.91 fF

   The pad's four primary diodes add 91 to 98 fF to its 1 pF, so the capacitance of the bias point moves by less than 0.4 % over the range.

Method and tolerances of the modulator decks
   The modulator and tone decks run trap at reltol 3e-4 and trtol 50, set in the decks over the configuration's gear at reltol 1e-4. Against a run at the default trtol with the configuration's gear and reltol 1e-4 (the deck's option line removed, same header and netlist, code 4, extracted first OTA), trap at trtol 50 gives the same densities within one decision in 256 and figures well inside their rows:

   .. list-table::
      :header-rows: 1

      * - Run
        - Density
        - cm1 dip
        - cm1, cm2 error
        - ota2 input cm
        - Power
        - Points, rejected
        - CPU
      * - tt -0.16 V, trap, trtol 50
        - 0.2969
        - 2.32 mV
        - 0.99, 2.87 mV
        - 0.1999 V
        - 250.8 uW
        - 26,218, 8 %
        - 482 s
      * - tt -0.16 V, gear, default trtol
        - 0.2969
        - 1.82 mV
        - 0.53, 0.89 mV
        - 0.2017 V
        - 250.2 uW
        - 168,691, 29 %
        - 2,402 s
      * - ff_hot -0.16 V, trap, trtol 50
        - 0.2969
        - 2.76 mV
        - 3.81, 0.68 mV
        - 0.2029 V
        - 307.1 uW
        - 27,188, 12 %
        - 517 s
      * - ff_hot -0.16 V, gear, default trtol
        - 0.3008
        - 2.25 mV
        - 3.55, 1.57 mV
        - 0.2048 V
        - 305.5 uW
        - 166,485, 29 %
        - 2,358 s

   The tt pair ran on commit 3dc9508 (before the clock-loop change), the ff_hot pair on the decks of commit 91600c8. Gear at trtol 50 took 800 to 890 s a run in CI with 28 % of its points rejected, so trap needs about half the CPU of gear at the same tolerance. The ss 1.08 V 85 C deck at the default trtol stopped at 1.7 us before the clock-loop change, so no slow and hot pair exists.

Cost of a modulator run
   A trap run takes 460 to 610 s of ngspice CPU on a loaded machine, over the 5-minute target (decks of commit 91600c8, nine runs at the sign-off corners and crossings that completed). It takes 25,300 to 28,900 accepted points, 87 to 100 a cycle, 64 to 75 % of them within 10 ns of a clock edge, with 9 to 15 % of the attempted points rejected and 6.2 to 7.1 Newton iterations an accepted point. Device evaluation is 88 % of the time (2.6 ms an iteration). Saving fewer vectors was not tried, because the deck saves only the 10 that its figures need. The 10 ns step limit sets about 20 points a cycle in the quiet halves. A 40 ns limit stopped the tt deck at 41.1 us, and a clock source with smooth edges and no breakpoints (a tanh B source) stopped it within 2 us, so neither can be judged until the remaining stop is found. The tolerances are already at the edge of what the default-tolerance runs support (one decision in 256 at ff_hot), so the best figure stays 463 s (tt -0.16 V, commit 91600c8).

ota2 reading that never settles
   In the whole run of commit 38cb64e the corner check of ff_hot at 1.08 V and -20 C, sample 35, found ota2's output at code 3 and 7.257 mV of input still moving after 16 readings, and the trim bench printed monostable 0. That is a failed reading and not a latch, which the repair of the ota1 gain reading does not yet cover for ota2. The reading is not repaired, and the case is listed as ``review/ota2_unsettled_reading``.
