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

Both integrators use a gain-enhanced current-mirror OTA. A cross-coupled NMOS pair at each mirror node cancels a fraction k of the diode conductance, so the gain rises as (1 + k)/(1 - k) while the mirror pole falls with (1 - k). A 3-bit trim sets k in steps of 0.1, and the production tester holds each part one code below the highest code that shows no hysteresis, which keeps k between 0.8 and 0.9. The prior design for the loop, the OTA and the comparator is "A 1.2V 90dB CIFB Sigma-Delta Analog Modulator for Low-power Sensor Interface" (Park and Jang), sections II.1 and II.2.

Every sampling switch is an NMOS device, because the input, the references and the OTA inputs sit at a 0.2 V common mode. The switched-capacitor CMFB of each OTA takes its 0.3 V output reference as the mean of refp and vcm, and uses transmission gates at its bias and control nodes, which sit one PMOS Vgs below vdd. The second integrator shorts its two sampling-capacitor bottom plates together on P2, so that the 0.3 V common mode of x1 does not pull the ota2 inputs away from 0.2 V.

## Views

| View | Path |
|---|---|
| Cells, one SPICE subcircuit a file | `cells/` (`ota1`, `ota2`, `integrator1`, `integrator2`, `comparator`, `clockgen`, `bias`, `testgate`) |
| Top level, wiring only | `cells/huitrim.spice` |
| Testbenches | `benches/*.sp` (plain ngspice decks), `huitrim/trim_bench.py`, `huitrim/loop_bench.py` |
| Production trim procedure | `huitrim/tester.py` |
| Ideal loop model | `huitrim/loop_model.py` |
| Measurement code | `huitrim/density.py`, `huitrim/tone_fit.py`, `huitrim/stability.py` |
| Sizing tables | `tools/gmid_sweep.py` (writes `build/gmid/`) |
| Sign-off configuration | `signoff/huitrim.toml`, with the locked `signoff/huitrim.limits.toml` |
| Open items | `signoff/pending` |
| Design review and design notes | `doc/design_review.rst`, `doc/design_notes.rst` |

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

RESULTS_TABLE

## Using it

You need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and the `signoff` command, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the modulator at tt on transistors and prints its densities and power |
| `make check` | the test command: pytest, then `signoff run` whole on each configuration in `signoff/`, then the pending list |
| `make tables` | writes the gm/ID tables used to size every device |
| `make loop-model` | prints the ideal loop's state swings, densities and SQNR |
| `signoff sim signoff/huitrim.toml BENCH --corner tt` | one bench at one corner, while designing |

CI runs `.ci/run`, which installs what the checks use and calls `make check`.

## Production trim

In test mode the integrator switches are open, the CMFB phases keep running, and inp and inn reach the ota1 inputs through T-switches of at most 300 Ohm while the ota1 outputs reach atp and atn. C1i stays in feedback, so the OTA settles with tau = (1 + A) Rs C1i. `huitrim.tester` refreshes the CMFB with at least 10 clock cycles before every reading, stops the clock low for a bounded time, scales every wait to tau with the gain of the previous code, and repeats a reading until it moves by less than 1 mV. It searches the codes by bisection for the highest one without hysteresis (the outputs after approaching the balance point from -10 mV and +10 mV differ by more than 50 mV, also after a doubled wait), holds the code one below it, and takes the gain from two points around the balance point. A sample with no such code fails. The code is chosen once per mismatch sample at 1.2 V, 27 C, typical, and held at every corner.

## CPU time

CPU_TABLE
