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

Integrators
-----------

Settling of the C2s sampling path at ss_cold
   With 2u NMOS switches for the x1 sampling and top-plate switches, the C2s path read 164 ppm at the end of P1 at ss_cold (limit 100). The network itself settles in a few nanoseconds, but x1 still moves late in P1 while ota1 holds, and the capacitor lags it by the path's time constant. Switches of 4u halve that lag and give 58 ppm (``switches`` bench, schematic, ss_cold).

Benches
-------

Settling read during the switch edge
   The first switch bench read each capacitor at the 90 % point of the falling phase. Gate feedthrough had already pulled the top plate by 3 mV there, which read as 65,000 ppm, and the falling-edge count also picked the wrong cycle after power-up. The bench now finds the phase ends from one P1 edge after 5.5 us and reads 2 ns before each switch starts to open.

ngspice stalled on the bias pin
   With the 10 uA bias source tied straight to the bias diode, the modulator runs stopped with "timestep too small" at node ibias, each time about 6 ns after a falling clock edge (tt at +0.16 V, ss_cold at +0.16 V). Tighter gmin, a lower integration order and trapezoidal integration did not help, and a reltol of 3e-4 did at a 60 % longer run time. The benches now feed the pin as a pad does, through 1 pF of pad load and a 1 kOhm series resistor, which runs cleanly at reltol 1e-3.
