# volley-rx

volley-rx is a receiver front-end macro for a wearable chip that talks over human body
communication. It takes a differential signal of a few millivolts from a flat, lossy channel and
turns it into NRZ decisions at 32 Mb/s or 4 Mb/s. Two discrete-time integrating stages, each with
clock-gated PMOS precharge, a cascoded NMOS input pair and a cross-coupled NMOS pair at the cascode
sources, drive a StrongARM sampler, and the control logic registers the decision on DOUT and
raises READY once the decisions are valid. It is built from IHP SG13G2 sg13_lv devices at 1.2 V,
and the radio duty-cycles it through EN.

```
 RXP --||--+--> S1 --||--+--> S2 --> StrongARM + SR latch --> rx_ctrl --> DOUT, READY
 RXN --||--+         CC2 |                                    (kit cells)
   rx_input_bias    rx_couple (S2 inputs reset to VCM2)           | MODE_Q
   (always on: VCM1, VCM2, VCAS taps)                             v
 CLK, EN, MODE_Q --> rx_clkgen --> PRE1_N INT1 INT1_N PRE2_N INT2 INT2_N SCLK FAST SLOW
 EN ---------------> rx_bias ----> VBN
```

The reference manual is [doc/datasheet.rst](doc/datasheet.rst). The review of the plan is in
[doc/design_review.rst](doc/design_review.rst), and the design failures met so far in
[doc/failures.rst](doc/failures.rst).

## Results

Worst value over every corner, crossing and mismatch sample that the row asks for, from
`signoff run signoff/volley_rx.toml` in the CI run of a clean clone (commit beeea38, `bash .ci/run`
in a fresh clone). S1 and S2 are the drawn integrator, extracted by Magic with its wiring
capacitance; rx_ctrl is its synthesized gate netlist over the kit's transistor-level cells; the
other blocks are schematic netlists with estimated wire loads. signoff words every status "on the
schematic" in this configuration, because part of the chain is schematic. model_gain and ber
come from the real-number model fitted at each corner, the logic rows from Icarus and the flow
rows from OpenROAD. The two trip-point rows are the project's own, beside the locked ones. Open
items are listed in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| two-stage gain at the end of integration, 32 Mb/s | at least 24 dB | 25.945 dB | slow temp=85 vdd=1.08 | met on the schematic |
| two-stage gain at the end of integration, 4 Mb/s | at least 30 dB | 31.669 dB | slow temp=85 vdd=1.08 | met on the schematic |
| second-stage output common mode at the end of integration, 32 Mb/s | at least 0.45 V | 0.73933 V | fast temp=85 vdd=1.08 | met on the schematic |
| second-stage output common mode at the end of integration, 4 Mb/s | at least 0.45 V | 0.69523 V | fast temp=85 vdd=1.08 | met on the schematic |
| input-referred offset, untrimmed, fixed-seed mismatch samples | at most 2.5 mV | 1.9538 mV | slow, sigma of 30 samples | met on the schematic |
| input-referred noise at 32 Mb/s, a .noise estimate weighted by the integration window | at most 250 uV rms | 237.7 uV rms | slow temp=85 | met on the schematic |
| enable to first correct decision at 32 Mb/s, bias starting from zero current | at most 1000 ns | 765.72 ns | slow | met on the schematic |
| enable to first correct decision at 4 Mb/s, bias starting from zero current | at most 1000 ns | 875.1 ns | slow | met on the schematic |
| supply current at 32 Mb/s | at most 300 uA | 46.485 uA | tt | met on the schematic |
| supply current at 4 Mb/s | at most 60 uA | 11.177 uA | tt | met on the schematic |
| powered-down supply current with the bias divider on | at most 1 uA | 0.83081 uA | fast temp=85 vdd=1.32 | met on the schematic |
| whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, errors including missing decisions | at most 0 | 0 | tt | met on the schematic |
| whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, every corner | at most 0 | 0 | tt | met on the schematic |
| whole chain, 32-bit pattern at 10 mV peak differential, 4 Mb/s, every corner | at most 0 | 0 | tt | met on the schematic |
| stability of the cross-coupled loop, gm34/gm56 at mid-window, worst stage and mode | at most 0.9 | 0.84459 | fast temp=85 vdd=1.32 | met on the schematic |
| beta-multiplier start-up from zero current, after EN and after a supply ramp | at most 500 ns | 114.22 ns | slow | met on the schematic |
| two-stage gain of the model against the transistors at the same corner, worst mode | at most 1.5 dB | 0.079776 dB | slow | met on the schematic |
| model error rate at 6 mV peak differential, 32 Mb/s, 2.5 mV fixed offset and the estimated noise, at least 3 million bits | at most 1e-06 | 3.3333e-07 | fast | met on the schematic (stretch) |
| self-checking bench of the control logic around the model | at most 0 | 0 | tt | met |
| reset test in Icarus, outputs after reset that are unknown | at most 0 | 0 | tt | met |
| routing and DRC violations of the control logic after the stock OpenROAD flow | at most 0 | 0 | tt | met |
| worst setup and hold slack at the slow corner with a 5 % derate | at least 0 ns | 0.4105 ns | tt | met |
| worst setup and hold slack at the fast corner with a 5 % derate | at least 0 ns | 0.1428 ns | tt | met |
| trip point of the chain without mismatch, 32 Mb/s | at least -0.5, at most 0.5 mV | -0.14062 mV | tt | met on the schematic |
| trip point of the chain without mismatch, 4 Mb/s | at least -0.5, at most 0.5 mV | -0.42188 mV | tt | met on the schematic |
| cascode drain-source voltage at the end of the window, worst stage and mode | at least 0.25 V | 0.26458 V | fast temp=85 vdd=1.08 | met on the schematic |
| cross-pair tail voltage at the end of the window, worst stage and mode | at least 0.1 V | 0.14089 V | slow temp=-20 vdd=1.08 | met on the schematic |
| lower -3 dB frequency of the input coupling from a 50 ohm source | at most 10 kHz | 7.5391 kHz | fast temp=-20 | met on the schematic |

The integrator's base cascode and cross devices were made four times larger and drawn in
common centroid with dummies, which took the offset row from 2.489 mV to 1.954 mV and cost about
2.3 dB of 32 Mb/s gain at the slow corner (doc/failures.rst). The sampler and the bias reference
are drawn and signed off on their own, but the chain still simulates them from their schematics:
with the extracted sampler the wake deck's operating point fails at the slow corner, and the
rshunt that mends it hides the bias start-up fault (signoff/pending).

Each drawn block has a configuration of its own, of kind analog, with the three corners. Each
checks zero DRC errors in the kit's KLayout deck, an LVS match, and one row on the extracted
block. All three ended SIGNOFF PASS in the clean-clone run of commit beeea38 (`bash .ci/run`).

| Configuration | Row on the block alone | Worst |
|---|---|---|
| `signoff/rx_integrator.toml` | one-stage gain at 32 Mb/s, at least 10 dB | 10.37 dB at the slow corner, 1.08 V, 85 C |
| `signoff/rx_sampler.toml` | clock rise to a settled decision at +-1 mV, at most 15 ns | 3.16 ns at the slow corner, 1.08 V, -20 C |
| `signoff/rx_bias.toml` | start-up to within 5 % after EN and after a supply ramp, at most 150 ns | 134.5 ns at the slow corner, 1.08 V, 85 C |

## Use

```
make typ MODE=fast     # 127-bit PRBS7 at 32 Mb/s at typical: decisions and errors
make check             # netlists, stimuli, layout, tests, and signoff run on every configuration
```

A clean clone of commit beeea38 ran `bash .ci/run` in 69 min 38 s on 8 cores, over its aim of 30
minutes, and ended SIGNOFF FAIL on one fault entry whose verdict had changed with the integrator
(doc/failures.rst, Start-up fault caught by the other wake row); signoff/pending now lists it,
and no full CI run has been made since that change. `make typ MODE=slow` and the tests took about
4 minutes, the block configurations about 12 minutes on two cores beside the macro's run, the
macro's spec rows 2436 s (the 90 offset samples among them, now about 30 % shorter because each
staircase stops three bits after the change) and its fault entries 1496 s after them, most of
it in the six wake runs of the two start-up entries. Times are wall-clock on 8 cores. Those
marked CI are bench times of a CI run, where several runs shared the cores. The others were
timed on their own unless the row says otherwise.

| Target | What it runs | Time |
|---|---|---|
| `make netlists` | the xschem netlists, and rx_ctrl synthesized by the stock flow and written as SPICE | 7 s |
| `make typ MODE=fast` or `MODE=slow` | the whole chain at typical, with its decisions and errors | 10 min fast, 2 min 40 s slow (CI) |
| `make corners` | the same at every corner, in parallel | 11 min fast, 3 min 20 s slow (CI) |
| `make noise` | the .noise estimates of S1 in both windows, printed as estimates | 3 s once built; 29 s in a fresh clone of commit beeea38, netlists, layouts and venv included |
| `make layout` | the Magic scripts of the integrator, the bias reference and the sampler, into build/layout | 40 s |
| `make extract` | Magic and netgen through `signoff extract`, then the one-stage gain and the chain's gain and common mode at tt on the extracted integrator | 1 min 20 s (while CI faults ran) |
| `make model` | the model bench at tt (fit, gain against the transistors, 3 million bits), then the error rate against amplitude into doc/model_ber.png | 7 min 40 s in a clean clone, venv and netlists included, while CI ran on the other cores |
| `make logic` | the logic bench around the model and the reset test in Icarus | 1 s |
| `make flow` | rx_ctrl through the stock OpenROAD flow, routed and timed at both corners, into build/flow | 50 s (CI, 2 cores) |
| `make window` | the integration window at the slow corner, 1.08 V, -20 C | 1 min (while CI faults ran) |
| `make crossings` | each block's shortest bench at the process and passive crossings, outside CI | 6 min 50 s on commit 976acd4, before the control logic; not timed since |
| `make mismatch` | the loop bench balanced at each sample's trip point over 30 mismatch samples at the slow and fast corners, and a second draw (seed 2) of the offset row at the slow corner, outside CI | not timed whole |
| `make test` | the tests of the measurement and fitting package | 35 s |
| `make check` | everything that CI runs but `make typ MODE=slow`; the block configurations run on two cores beside the macro's | about 65 min (`bash .ci/run`, commit beeea38) |

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the list of open items, `signoff/pending`, which CI prints. The measurement
package `volleyrx` needs numpy, scipy and matplotlib (`requirements.txt`); `make` installs them
into `.venv`, and every bench script runs that environment's Python.
