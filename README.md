# Huitrim

Huitrim is a second-order, single-bit, switched-capacitor delta-sigma modulator for the sensor readout of a battery and temperature monitor. It is a hard macro on IHP SG13G2 built from sg13_lv devices, and runs from 1.08 to 1.32 V and from -20 to 85 C. It samples at 5 MHz with an oversampling ratio of 160 (15.6 kHz band) and converts a differential input around 0.2 V against a 0.4 V differential reference.

## How it works

Two delaying switched-capacitor integrators in cascade-of-integrators-feedback form drive a clocked comparator, whose decision switches the references back into both integrators:

    x1[n+1] = x1[n] + a1 (u[n] - v[n] V)
    x2[n+1] = x2[n] + c1 x1[n] - a2 v[n] V
    v[n]    = sign(x2[n])

with a1 = 0.15, c1 = 0.83 and a2 = 0.25. Because a2 = 2 a1 c1, the noise transfer function is (1 - z^-1)^2 and the signal sees two cycles of delay. The first integrator shares its sampling capacitor between the input and the reference, and the second has its own DAC capacitor.

```
 inp,inn ─►[integrator1: C1s, C1i]──x1──►[integrator2: C2s, C2d, C2i]──x2──►[comparator]──d──► dout
              ▲  ota1 (trim, SC CMFB, CL1) ◄─ trim[2:0] ─► ota2 (trim, SC CMFB, CL2)            │
              │ refp/refn by d                          refp/refn by d                          │
              └──────────────────────── dacp, dacn from clockgen ◄──────────────────────────────┘
 clk ─►[clockgen: P1 P1D P2 P2D, gated copies, DAC select]   ibias ─►[bias]   test ─►[testgate]─► atp, atn
```

Both integrators use a gain-enhanced current-mirror OTA. A cross-coupled NMOS pair at each mirror node cancels a fraction k of the diode conductance, so the gain rises as (1 + k)/(1 - k) while the mirror pole falls with (1 - k). The diode, the cross-coupled pair, the seven equal trim units of each side and the output sink are all built from one 0.6u/0.3u finger, so k is a finger ratio. A static CMOS decoder in each OTA turns trim0 to trim2 into a thermometer code, and code c gives k of about 0.48 + 0.094 c in ota1 (two steps less in ota2). The production tester holds each part one code below the highest code that shows no hysteresis, so the nominal part is held at code 4 (k 0.85). Each output has a cascoded sink and a class-AB pull-up driven from the other side's mirror node, and the CMFB charges its refresh capacitors from a reference leg of its own that copies the sink current. The prior design for the loop, the OTA and the comparator is "A 1.2V 90dB CIFB Sigma-Delta Analog Modulator for Low-power Sensor Interface" (Park and Jang), sections II.1 and II.2.

Every sampling switch is an NMOS device, because the input, the references and the OTA inputs sit at a 0.2 V common mode. The switched-capacitor CMFB of each OTA takes its 0.3 V output reference as the mean of refp and vcm, and uses transmission gates at its bias and control nodes, which sit one PMOS Vgs below vdd. The second integrator shorts its two sampling-capacitor bottom plates together on P2, so that the 0.3 V common mode of x1 does not pull the ota2 inputs away from 0.2 V.

## Views

| View | Path |
|---|---|
| Cells, one SPICE subcircuit a file | `cells/` (`ota1`, `ota2`, `integrator1`, `integrator2`, `comparator`, `clockgen`, `bias`, `testgate`) |
| Top level, wiring only | `cells/huitrim.spice` |
| Testbenches | `benches/*.sp` (plain ngspice decks), run at the nominal held code by `huitrim/deck_bench.py`, and the command benches `huitrim/trim_bench.py`, `huitrim/loop_bench.py` |
| Production trim procedure | `huitrim/tester.py` |
| Ideal loop model | `huitrim/loop_model.py` |
| Measurement code | `huitrim/density.py`, `huitrim/tone_fit.py`, `huitrim/stability.py`, `huitrim/switch_bench.py` |
| ngspice shared-library wrapper | `huitrim/ngspice.py` |
| Sizing tables | `tools/gmid_sweep.py` (writes `build/gmid/`) |
| First OTA layout (gdstk script, picture, user guide) | `tools/ota1_layout.py` (writes `build/layout/ota1.gds`), `doc/ota1_layout.png`, `doc/layout.rst` |
| Extracted first OTA for the benches | `tools/reduce_extracted.py` (joins Magic's parallel fingers, writes `build/layout/ota1_extracted.spice`) |
| Mirror-node capacitance of an extracted netlist | `tools/mirror_capacitance.py` |
| Sign-off configuration | `signoff/huitrim.toml`, with the locked `signoff/huitrim.limits.toml`, and `signoff/ota1.toml` for the drawn first OTA, with the locked `signoff/ota1.limits.toml` |
| Open items | `signoff/pending` |
| Design review and design notes | `doc/design_review.rst`, `doc/design_notes.rst` |
| Runs outside CI (crossings, tester-length readings, phase margin over mismatch) | `doc/verification.rst`, `tools/crossings.sh`, `tools/crossings.toml`, `tools/window_margin.toml` |

## Signal interface

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 5 MHz clock, P1 while high, P2 while low |
| inp, inn | input | differential input around 0.2 V |
| refp, refn, vcm | input | references, 0.4 V, 0 V and 0.2 V |
| ibias | input | 10 uA into the pin |
| trim0, trim1, trim2 | input | static trim code, held by the tester's choice |
| test | input | static, high connects ota1 to atp and atn and opens every integrator switch |
| atp, atn | output | ota1 outputs in test mode |
| dout | output | bit stream, valid from 40 ns after the rising clk edge to the next rising edge, so sample it on the falling edge |

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of commit 1d08c8c with an empty HOME, in which every bench simulated the extracted first OTA (Magic's capacitance extraction of the drawn core with shared-diffusion mirror rows, fingers joined, `make extracted`) and the schematics of the other cells. The whole runs of commits 49bfc95 and 38cb64e, whose circuits and decks are the same, gave the same figures; 1d08c8c adds only the timing of the nominal trim search in one function and document changes. Later commits change only documents and `signoff/pending`. `signoff run signoff/huitrim.toml` ended `SIGNOFF OPEN`, so every failure is listed in `signoff/pending`, and `signoff run signoff/ota1.toml` ended `SIGNOFF PASS`. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). In the From column, "extracted ota1" means transistors with the extracted first OTA and the schematics of the other cells, and "schematic" means a bench of schematic cells alone.

Two transistor runs of the check stop in ngspice with "timestep too small": the modulator at tt and 0 V (36.9 us in) and the trim deck of tt sample 59 (475.3 us in). The rows that need those runs have no tt figure and are listed. Each stop starts on the first step after a clock or input edge with every node NaN from the first attempt. The two causes found so far, the kit's pad diode models and a floating node of the clock generator, are removed (see `doc/design_notes.rst`).

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| Ones-density at -0.16 V | 0.28 to 0.32 | 0.2969 | every corner | extracted ota1 | met |
| Ones-density at 0 V | 0.48 to 0.52 | 0.5039 | ff_hot | extracted ota1 | tt run stopped, listed |
| Ones-density at +0.16 V | 0.68 to 0.72 | 0.7031 | every corner | extracted ota1 | met |
| Supply power at tt, 0 V | at most 500 uW | 290.6 uW at -0.16 V and +0.16 V | tt | extracted ota1 | tt run at 0 V stopped, listed |
| ota1 output common-mode error after power-up | at most 15 mV | 4.82 mV | ff_hot | extracted ota1 | tt run stopped, listed |
| ota2 output common-mode error after power-up | at most 15 mV | 2.13 mV | ss_cold | extracted ota1 | tt run stopped, listed |
| Band-edge tone amplitude | 0.19 to 0.21 V | 0.2028 V | tt | extracted ota1 | met |
| First-OTA gain yield at the held code | at least 0.95 | 1.0 | all four gain conditions | extracted ota1 | met |
| Monostable at the held code, both OTAs | every sample | 179 of 180 | | extracted ota1 | tt sample 59 stopped, listed |
| First-OTA unity-gain frequency | at least 25 MHz | 35.25 MHz | ss_cold | extracted ota1 | met |
| First-OTA phase margin | at least 50 deg | 55.66 deg | ff_hot | extracted ota1 | met |
| Second-OTA phase margin | at least 45 deg | 63.55 deg | ff_hot | extracted ota1 | met |
| Switch settling | at most 100 ppm | 38.63 ppm | ss_cold | extracted ota1 | met |
| Model against transistors | at most 0.01 | | | model | not built, listed |
| SNDR, 2^16 samples | at least 76 dB | | | model | missed by the built circuit (first OTA flicker noise); model not built; listed |

The planted fault `narrow_refp_switch` was caught (114,975 ppm against 100). The project's own rows in the same run:

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| Clock non-overlap through the DAC select | at least 1 ns | 1.852 ns | ff_hot | schematic | met |
| Comparator decision for 1 mV | at most 20 ns | 5.65 ns | ss_cold | schematic | met |
| ota2 input common mode in the modulator (0 V input) | 0.17 to 0.23 V | 0.1988 to 0.2003 V | ss_cold and ff_hot | extracted ota1 | tt run stopped, listed |
| k_eff of ota1 at code 4 | 0.83 to 0.87 | 0.834 | ff_hot | extracted ota1 | met |
| k_eff of ota1 at code 4, gain conditions | 0.83 to 0.87 | 0.833 | ff 1.08 V 85 C | extracted ota1 | met |
| k_eff of ota1 at code 6 | at least 1 | 1.0087 | ff_hot | extracted ota1 | met |
| Switch common-mode lag | at most 400 ppm | 70.1 ppm | ss_cold | extracted ota1 | met |
| Switch settling forced to code 3 | at most 100 ppm | 38.11 ppm | ss_cold | extracted ota1 | met |
| Integrator residual at a phase end | at most 100 ppm | 224.2 ppm | ss_cold, x1 at a P2 end | extracted ota1 | missed, listed |
| x1 common-mode dip | at most 15 mV | 6.03 mV | ss_cold, -0.16 V | extracted ota1 | tt run at 0 V stopped, listed |
| Tester droop over the refresh bound | at most 1 mV | 0.700 mV | tt sample 54 | extracted ota1 | tt sample 59 stopped, listed |

The drawn first OTA's own configuration, `signoff/ota1.toml`, simulates Magic's netlist as it is: zero KLayout DRC errors, an LVS match, the planted layout fault `wide_trim_unit` caught by LVS, and its phase margin row met at every corner (see `doc/layout.rst`).

Runs outside CI are in `doc/verification.rst`. The first OTA holds 50 deg at every crossing of the corner ranges (lowest 52.7 deg at ff 1.08 V -20 C). Over the 60 mismatch samples at their own held codes at ss_cold, 12 miss 50 deg (lowest 24.3 deg) and 10 fall below 25 MHz (lowest 21.1 MHz), so the held window is too wide for the compensation. This is listed. The modulator completes at -0.16 V and +0.16 V at ff 1.08 V -20 C, ff 1.08 V 85 C and tt 1.32 V, and at +0.16 V at ss 1.08 V 85 C, where the -0.16 V run stops at 6.9 us.

The ideal loop (`make loop-model`, numpy) gives x1 within 0.082 V and x2 within 0.103 V a side for the 0.2 V tone, densities of 0.3008, 0.5000 and 0.6992, and an SQNR of 88.8 dB. The nominal sample is held at code 4 (k_eff 0.850 at tt) by the trim search at the start of every modulator, switch, settling and loop run. The same seed draws the same mismatch at every corner, shown by the threshold shift of one T-switch device that the trim bench prints from both headers. A redrawn core changes the draw of a seed, because Magic writes its devices in another order, and one seed is a different part in two decks whose instances come in different orders.

## Using it

You need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest and gdstk, GNU make, and the `signoff` command, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the modulator at tt on transistors and prints its densities and power |
| `make check` | the test command: pytest, the extracted first OTA, then `signoff run` whole on each configuration in `signoff/`, then the pending list |
| `make layout` | draws the first OTA into `build/layout/ota1.gds` |
| `make extracted` | extracts the drawn first OTA with `signoff extract` and joins its fingers for the benches |
| `make layout-image` | renders `doc/ota1_layout.png` from that GDS (needs `$PYTHON_EXE` with the klayout module) |
| `make tables` | writes the gm/ID tables used to size every device |
| `make loop-model` | prints the ideal loop's state swings, densities and SQNR |
| `make crossings` | each block's shortest bench at the crossings of the corner ranges, outside CI |
| `make trim-long` | one trim sample with 1 ms tester readings, outside CI |
| `make window-margin` | the first OTA's phase margin for 60 samples at their own held codes at ss_cold and ff_hot, outside CI |
| `signoff sim signoff/huitrim.toml BENCH --corner tt` | one bench at one corner, while designing |

CI runs `.ci/run`, which installs what the checks use and calls `make check`.

## Production trim

In test mode the integrator switches are open, the CMFB phases keep running, and inp and inn reach the ota1 inputs through T-switches of at most 300 Ohm while the ota1 outputs reach atp and atn. C1i stays in feedback, so the OTA settles with tau = (1 + A) Rs C1i. Every wait is scaled to tau with the gain of the previous code, and a reading is repeated until it moves by less than 1 mV against the last reading at the same delay after a refresh.

The codes are searched by bisection for the highest one without hysteresis, and the code one below it is held. A code shows hysteresis when the outputs after approaching the balance point from -10 mV and +10 mV differ by more than 50 mV, also after a doubled wait. The code is chosen once per mismatch sample at 1.2 V, 27 C, typical, and held at every corner.

The gain of the held code is taken from a pair of points around its balance point, each read a fixed wait after a full refresh. A pair counts only when both outputs lie within the 50 mV window and the output rises by at least 20 mV between them, because the refresh sawtooth moves a reading by a few mV. After a pair that misses, the balance point is moved by the pair's mean output and the step is sized from the steepest slope measured, for at most 6 pairs. Search steps are sized from measured slopes too, never from a gain carried over from another code or corner. Two approaches that both end on one side of the balance point read undecided, and two bracket ends that both lie inside the window are widened rather than taken as a code without a linear region. If no pair counts, the gain reading fails. The trim bench then prints the reason with the output common mode and the refresh bound, prints no gain_ok, keeps its hysteresis verdict and monostable figure, and exits with status 1.

With the clock stopped, gate leakage into the CMFB control node makes the output common mode droop, and the tester bounds every stop of the clock:

1. After the full refresh of the first code, it waits 50 us, because the common mode keeps rising back for tens of microseconds after a refresh. It then reads the droop over two 25 us halves and takes the faster one. Until the next step the bound is at most 250 us.
2. A railed output droops several times slower than one at balance, so the probe is repeated at the first balance point found. The refresh bound is the stop over which the common mode moves 25 mV, at most 1 ms.
3. At the held code, before the gain is taken, it reads the differential output from a reading's wait after a full refresh to the end of the bound. While that movement exceeds 0.7 mV (0.7 of the reading step) or the common mode moves more than 25 mV, the bound is shortened and the movement read again. The bound never falls below 30 us.

Whenever a reading would pass the bound, the CMFB is refreshed with 3 clock cycles. At every code change, for the droop readings and before each gain point it is refreshed with 5 cycles.

The following cases are handled apart:

- A code whose reading never settles counts as unusable, and the search goes on.
- A code without a linear region above the tester resolution counts as undecided, which is not free of hysteresis and not monostable. The search stops as soon as its bracket rises at twice the gain cap (5000). In the search no latch test follows, because either answer leaves the code out. The check of a held code at a corner tests both ends of the bracket for memory and reports a latch when it finds one.
- A latch test on a rail-to-rail bracket is made only when both ends lie within 0.9 of the widest swing seen, because a steep linear code also jumps across half the supply within one search step.
- A sample with no usable code fails.
- Where only the code is wanted (the corner runs of the trim bench and the nominal search of the other benches), the held code is not read again when the bisection did not reach it, because k falls with the code.

The trim bench prints the droop over the bound at the held code, the bound itself and whether the latching border was seen.

## CPU time

The whole `.ci/run` of commit 1d08c8c took 57,472 s of user and 326 s of system CPU (963 core-minutes) and 142.2 minutes on 8 cores, measured with `/usr/bin/time -v`, and exited 0. The check is over its 180 core-minute budget, so a 2-core machine cannot finish it in 120 minutes. This is listed in `signoff/pending`. The whole run of commit 38cb64e, with the same decks and figures, took 409 core-minutes, because every kind of run took about 2.3 times less CPU on that machine; both runs are over budget. The table gives the runs of each kind in the run of 1d08c8c, with the extracted first OTA, against the targets that add up to 150 core-minutes with room for the model:

| Bench | Runs in CI | CPU a run | Core-minutes | Target |
|---|---|---|---|---|
| trim (tester at tt, then checks at its own corner) | 420 | 96.1 s on average, 182.9 s at most | about 671 | 6 s a run (42), missed |
| modulator (59.3 us, trap, reltol 3e-4, trtol 50, with its trim search) | 9 | 1134 to 1264 s of ngspice | about 170 | 5 minutes a run (45), missed |
| tone (72.2 us, trap, trtol 50) | 1 | 1422 s of ngspice | about 24 | 12 minutes, missed |
| switches, switches_code3, and the planted fault's rerun | 3 | 623 to 651 s of ngspice | about 32 | 10 for two runs, missed |
| ota1_loop, 3 in each configuration | 6 | 222 to 338 s of ngspice | about 29 | |
| ota2_loop | 3 | 151 to 188 s of ngspice | about 8.5 | |
| settling | 1 | 94 s of ngspice and a trim search | about 2.5 | 10 for loops, k_eff and settling, missed |
| keff, clockgen, comparator, pytest, layout, DRC, LVS, extraction | | | about 26 | about 22 |

A trim run's cost is its time points, most of which follow the clock edges of the CMFB refreshes, and each sample's seven runs repeat its search at tt. Its decks run gear at the default trtol, which costs about 1.5 times the points of trtol 50 but completed a deck that trtol 50 stopped. In the modulator about 95 time points a cycle remain with trap at trtol 50, three quarters of them within 10 ns of a clock edge, against about 145 with gear.
