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
`signoff run signoff/volley_rx.toml` in the CI run of a clean clone (commit 6ab2a2c, `bash .ci/run`
in a fresh clone). The last column is the same row's worst in the clean-clone CI run of commit
beeea38, before benches took solver settings of their own and the 4 Mb/s offset staircase
started from the 32 Mb/s trip (doc/failures.rst, Solver settings by bench, and Offset staircase
at 4 Mb/s from the 32 Mb/s trip). S1 and S2 are the drawn integrator, extracted by Magic with
its wiring capacitance; rx_ctrl is its synthesized gate netlist over the kit's transistor-level cells; the
other blocks are schematic netlists with estimated wire loads. signoff words every status "on the
schematic" in this configuration, because part of the chain is schematic. model_gain and ber
come from the real-number model fitted at each corner, the logic rows from Icarus and the flow
rows from OpenROAD. The two trip-point rows are the project's own, beside the locked ones. Open
items are listed in signoff/pending.

| Row | Limit | Worst | Where | Status | Worst at commit beeea38 |
|---|---|---|---|---|---|
| two-stage gain at the end of integration, 32 Mb/s | at least 24 dB | 25.934 dB | slow temp=85 vdd=1.08 | met on the schematic | 25.945 dB |
| two-stage gain at the end of integration, 4 Mb/s | at least 30 dB | 31.663 dB | slow temp=85 vdd=1.08 | met on the schematic | 31.669 dB |
| second-stage output common mode at the end of integration, 32 Mb/s | at least 0.45 V | 0.73938 V | fast temp=85 vdd=1.08 | met on the schematic | 0.73933 V |
| second-stage output common mode at the end of integration, 4 Mb/s | at least 0.45 V | 0.6953 V | fast temp=85 vdd=1.08 | met on the schematic | 0.69523 V |
| input-referred offset, untrimmed, fixed-seed mismatch samples | at most 2.5 mV | 2.0055 mV | slow, sigma of 30 samples | met on the schematic | 1.9538 mV |
| input-referred noise at 32 Mb/s, a .noise estimate weighted by the integration window | at most 250 uV rms | 237.7 uV rms | slow temp=85 | met on the schematic | 237.7 uV rms |
| enable to first correct decision at 32 Mb/s, bias starting from zero current | at most 1000 ns | 765.74 ns | slow | met on the schematic | 765.72 ns |
| enable to first correct decision at 4 Mb/s, bias starting from zero current | at most 1000 ns | 875.11 ns | slow | met on the schematic | 875.1 ns |
| supply current at 32 Mb/s | at most 300 uA | 46.418 uA | tt | met on the schematic | 46.485 uA |
| supply current at 4 Mb/s | at most 60 uA | 11.15 uA | tt | met on the schematic | 11.177 uA |
| powered-down supply current with the bias divider on | at most 1 uA | 0.83081 uA | fast temp=85 vdd=1.32 | met on the schematic | 0.83081 uA |
| whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, errors including missing decisions | at most 0 | 0 | tt | met on the schematic | 0 |
| whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, every corner | at most 0 | 0 | tt | met on the schematic | 0 |
| whole chain, 32-bit pattern at 10 mV peak differential, 4 Mb/s, every corner | at most 0 | 0 | tt | met on the schematic | 0 |
| stability of the cross-coupled loop, gm34/gm56 at mid-window, worst stage and mode | at most 0.9 | 0.84459 | fast temp=85 vdd=1.32 | met on the schematic | 0.84459 |
| beta-multiplier start-up from zero current, after EN and after a supply ramp | at most 500 ns | 114.22 ns | slow | met on the schematic | 114.22 ns |
| two-stage gain of the model against the transistors at the same corner, worst mode | at most 1.5 dB | 0.08026 dB | slow | met on the schematic | 0.079776 dB |
| model error rate at 6 mV peak differential, 32 Mb/s, 2.5 mV fixed offset and the estimated noise, at least 3 million bits | at most 1e-06 | 3.3333e-07 | fast | met by the model only (stretch) | 3.3333e-07 |
| self-checking bench of the control logic around the model | at most 0 | 0 | tt | met | 0 |
| reset test in Icarus, outputs after reset that are unknown | at most 0 | 0 | tt | met | 0 |
| routing and DRC violations of the control logic after the stock OpenROAD flow | at most 0 | 0 | tt | met | 0 |
| worst setup and hold slack at the slow corner with a 5 % derate | at least 0 ns | 0.4105 ns | tt | met | 0.4105 ns |
| worst setup and hold slack at the fast corner with a 5 % derate | at least 0 ns | 0.1428 ns | tt | met | 0.1428 ns |
| trip point of the chain without mismatch, 32 Mb/s | at least -0.5, at most 0.5 mV | -0.14062 mV | tt | met on the schematic | -0.14062 mV |
| trip point of the chain without mismatch, 4 Mb/s | at least -0.5, at most 0.5 mV | -0.42188 mV | tt | met on the schematic | -0.42188 mV |
| cascode drain-source voltage at the end of the window, worst stage and mode | at least 0.25 V | 0.26457 V | fast temp=85 vdd=1.08 | met on the schematic | 0.26458 V |
| cross-pair tail voltage at the end of the window, worst stage and mode | at least 0.1 V | 0.14089 V | slow temp=-20 vdd=1.08 | met on the schematic | 0.14089 V |
| lower -3 dB frequency of the input coupling from a 50 ohm source | at most 10 kHz | 7.5391 kHz | fast temp=-20 | met on the schematic | 7.5391 kHz |

The error-rate row is met by the model only. The model has no memory of earlier bits: each of
its windows starts from zero, while in the circuit the cascode sources carry part of each bit
into the windows after it (doc/failures.rst, Offset search misled by the previous probe). The
transistor chain fails the row's condition at the fast corner: at 32 Mb/s, with a fixed 2.5 mV
input offset and a 6 mV PRBS7, it decides bits wrong after runs of the other sign, without any
noise. No bench of this project runs that case, so CI does not show it.

The integrator's base cascode and cross devices were made four times larger and drawn in
common centroid with dummies, which took the offset row from 2.489 mV to 1.954 mV and cost about
2.3 dB of 32 Mb/s gain at the slow corner (doc/failures.rst). The row reads 2.006 mV now: the
4 Mb/s staircase starts six levels below the 32 Mb/s trip, so the input coupling's droop moves its
trip by about -0.15 mV where it moved it by about -0.5 mV from -9 mV, 8 of the 12 trips at
4 Mb/s compared at tt and slow moved up by one level (0.75 mV), and the worse mode of a sample
changes with them. The sampler and the bias reference
are drawn and signed off on their own, but the chain still simulates them from their schematics:
with the extracted sampler the wake deck's operating point fails at the slow corner, and the
rshunt that mends it hides the bias start-up fault (signoff/pending).

Each drawn block has a configuration of its own, of kind analog, with the three corners. Each
checks zero DRC errors in the kit's KLayout deck, an LVS match, and one row on the extracted
block. All three ended SIGNOFF PASS in the clean-clone run of commit 6ab2a2c (`bash .ci/run`).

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

A clean clone of commit 6ab2a2c ran `bash .ci/run` green in 39 min 36 s on 8 cores with
236.2 processor-minutes (14081.5 s user and 88.9 s system, `/usr/bin/time -f '%U %S %e' bash
.ci/run` with an empty HOME). CI's limit is 120 minutes, and a machine of two cores stays within
it at 200 processor-minutes, so this run is over the project's budget (signoff/pending,
ci_processor_time). The same circuit, with the offset and loop decks at trtol 20 and larger
steps in the chain decks, ran in 28 min 12 s with 161.6 processor-minutes (clean clone of commit
e5fd28c), but those settings stopped two samples of the offset row's second draw, one of the
loop bench's and one crossing of chain_fast, and the machine was slower on the later run: the gain bench, the
same deck in both, took 585 s over its 12 runs against 415 s (doc/failures.rst, CI over its
time). A clean clone of commit a154858 had taken 124 minutes and about 700 processor-minutes.
A clean clone of commit ba70c77, with the same decks and the same figures, ran green in 64 min
51 s with 383.7 processor-minutes (22897.7 s user and 122.2 s system) on a slower host, where the
macro's spec rows took 2483 s against 1538 s; on two cores that is about 192 minutes of work.

In the run of commit 6ab2a2c the macro's spec rows took 1538 s and its fault entries 629 s
after them, most of that in the six wake runs of the two start-up entries; the block
configurations ran on two cores beside them, and `make typ MODE=slow` with the netlists and the
tests before them. Each run's time from its run folder, summed over a bench's runs with eight
runs sharing the eight cores: offset 7294 s over its 90 samples (the longest 110 s), chain_fast
1355 s over 3 (452 s), wake 718 s, gain 585 s, model 467 s, chain_slow 415 s, loop 375 s,
levels 344 s, trip 278 s, supply 205 s, and every other bench under 70 s.

Each target below was timed with `/usr/bin/time` on its own on the 8 cores, in a fresh clone,
after the targets above it unless the row says otherwise; processor time is user plus system.

| Target | What it runs | Wall | Processor | Run |
|---|---|---|---|---|
| `make netlists` | the xschem netlists, and rx_ctrl synthesized by the stock flow and written as SPICE | 27 s | 28 s | fresh clone of commit e5fd28c, the venv included |
| `make layout` | the Magic scripts of the integrator, the bias reference and the sampler, into build/layout | 4 s | 4 s | commit e5fd28c |
| `make test` | the tests of the measurement and fitting package | 43 s | 2 min 7 s | commit e5fd28c |
| `make logic` | the logic bench around the model and the reset test in Icarus | 1 s | 2 s | commit e5fd28c |
| `make noise` | the .noise estimates of S1 in both windows, printed as estimates | 4 s | 7 s | commit e5fd28c |
| `make typ MODE=fast` | the whole chain at typical, with its decisions and errors | 7 min 46 s | 7 min 54 s | fresh clone of commit 6ab2a2c, its first command, netlists, layouts and venv included |
| `make typ MODE=slow` | the same at 4 Mb/s | 2 min 29 s | 2 min 30 s | commit 6ab2a2c |
| `make corners MODE=fast` | the whole chain at every corner, in parallel | 7 min 55 s | 23 min 22 s | commit 6ab2a2c |
| `make corners MODE=slow` | the same at 4 Mb/s | 2 min 30 s | 7 min 5 s | commit 6ab2a2c |
| `make window` | the integration window at the slow corner, 1.08 V, -20 C | 1 min 16 s | 1 min 17 s | commit e5fd28c |
| `make extract` | Magic and netgen through `signoff extract`, then the one-stage gain and the chain's gain and common mode at tt on the extracted integrator | 1 min 27 s | 2 min 17 s | commit e5fd28c |
| `make flow` | rx_ctrl through the stock OpenROAD flow, routed and timed at both corners, into build/flow | 59 s | 1 min 10 s | commit e5fd28c |
| `make model` | the model bench at tt (fit, gain against the transistors, 3 million bits), then the error rate against amplitude into doc/model_ber.png | 7 min 53 s | 7 min 56 s | commit e5fd28c |
| `make crossings` | each block's shortest bench at the process and passive crossings, outside CI | 13 min 31 s | 74 min 20 s | the decks of commit 7e14f32 on a worktree, built by the targets above |
| `make mismatch` | the loop bench balanced at each sample's trip point over 30 mismatch samples at the slow and fast corners, and a second draw (seed 2) of the offset row at the slow corner, outside CI | 18 min 41 s | 105 min 46 s | commit 6ab2a2c |
| `bash .ci/run` | `make typ MODE=slow`, then `make check`: the netlists, stimuli, layouts, tests and every configuration, the block configurations on two cores beside the macro's | 39 min 36 s | 236.2 min | clean clone of commit 6ab2a2c |

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the list of open items, `signoff/pending`, which CI prints. The measurement
package `volleyrx` needs numpy, scipy and matplotlib (`requirements.txt`); `make` installs them
into `.venv`, and every bench script runs that environment's Python.
