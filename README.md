# volley-rx

volley-rx is a receiver front-end macro for a wearable chip that talks over human body
communication. It takes a differential signal of a few millivolts from a flat, lossy channel and
turns it into NRZ decisions at 32 Mb/s or 4 Mb/s. Two discrete-time integrating stages, each with
clock-gated PMOS precharge, a cascoded NMOS input pair and a cross-coupled NMOS pair at the cascode
sources, drive a StrongARM sampler and the kit's flop. It is built from IHP SG13G2 sg13_lv devices
at 1.2 V, and the radio duty-cycles it through EN.

```
 RXP --||--+--> S1 --||--+--> S2 --> StrongARM + SR latch --> sg13g2_dfrbp_1 --> DOUT
 RXN --||--+         CC2 |
   rx_input_bias    rx_couple (S2 inputs reset to VCM2)
   (always on: VCM1, VCM2, VCAS taps)
 CLK, EN, MODE --> rx_clkgen --> PRE1_N INT1 PRE2_N INT2 SCLK FCLK FAST SLOW
 EN -------------> rx_bias ----> VBN
```

The reference manual is [doc/datasheet.rst](doc/datasheet.rst). The review of the plan is in
[doc/design_review.rst](doc/design_review.rst), and the design failures met so far in
[doc/failures.rst](doc/failures.rst).

## Results

Worst value over every corner, crossing and mismatch sample that the row asks for, from the CI run of the first cut (signoff run signoff/volley_rx.toml in a clean clone, signoff 1.6c). Every measured figure comes from the schematic netlists with estimated wire loads; none comes from the model or from an extracted layout. Rows not met and rows whose part is not built yet are listed in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| two-stage gain at the end of integration, 32 Mb/s | at least 24 dB | 24.952 dB | slow temp=-20 vdd=1.08 | met on the schematic |
| two-stage gain at the end of integration, 4 Mb/s | at least 30 dB | 27.473 dB | slow temp=-20 vdd=1.08 | missed on the schematic |
| second-stage output common mode at the end of integration, 32 Mb/s | at least 0.45 V | 0.81212 V | fast temp=85 vdd=1.08 | met on the schematic |
| second-stage output common mode at the end of integration, 4 Mb/s | at least 0.45 V | 0.7573 V | fast temp=85 vdd=1.08 | met on the schematic |
| input-referred offset, untrimmed, fixed-seed mismatch samples | at most 2.5 mV | 2.4394 mV | slow, sigma of 30 samples | met on the schematic |
| input-referred noise at 32 Mb/s, a .noise estimate weighted by the integration window | at most 250 uV rms | 164.98 uV rms | fast temp=85 | met on the schematic |
| enable to first correct decision at 32 Mb/s, bias starting from zero current | at most 1000 ns | 164.06 ns | slow | met on the schematic |
| enable to first correct decision at 4 Mb/s, bias starting from zero current | at most 1000 ns | 624.5 ns | tt | met on the schematic |
| supply current at 32 Mb/s | at most 300 uA | 30.413 uA | tt | met on the schematic |
| supply current at 4 Mb/s | at most 60 uA | 8.9045 uA | tt | met on the schematic |
| powered-down supply current with the bias divider on | at most 1 uA | 0.53562 uA | fast temp=85 vdd=1.32 | met on the schematic |
| whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, errors including missing decisions | at most 0 | 0 | tt | met on the schematic |
| whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, every corner | at most 0 | 0 | tt | met on the schematic |
| whole chain, 32-bit pattern at 10 mV peak differential, 4 Mb/s, every corner | at most 0 | 0 | tt | met on the schematic |
| stability of the cross-coupled loop, gm34/gm56 at mid-window, worst stage and mode | at most 0.9 | 0.53458 | fast temp=85 vdd=1.32 | met on the schematic |
| beta-multiplier start-up from zero current, after EN and after a supply ramp | at most 500 ns | 114.22 ns | slow | met on the schematic |
| two-stage gain of the model against the transistors at the same corner, worst mode | at most 1.5 dB | not measured |  | not measured |
| model error rate at 6 mV peak differential, 32 Mb/s, 2.5 mV fixed offset and the estimated noise, at least 3 million bits | at most 1e-06 | not measured |  | not measured (stretch) |
| self-checking bench of the control logic around the model | at most 0 | not measured |  | not measured |
| reset test in Icarus, outputs after reset that are unknown | at most 0 | not measured |  | not measured |
| routing and DRC violations of the control logic after the stock OpenROAD flow | at most 0 | not measured |  | not measured |
| worst setup and hold slack at the slow corner with a 5 % derate | at least 0 ns | not measured |  | not measured |
| worst setup and hold slack at the fast corner with a 5 % derate | at least 0 ns | not measured |  | not measured |
| cascode drain-source voltage at the end of the window, worst stage and mode | at least 0.25 V | 0.27519 V | fast temp=85 vdd=1.08 | met on the schematic |
| cross-pair tail voltage at the end of the window, worst stage and mode | at least 0.1 V | 0.11228 V | slow temp=-20 vdd=1.08 | met on the schematic |
| lower -3 dB frequency of the input coupling from a 50 ohm source | at most 10 kHz | 7.552 kHz | fast temp=-20 | met on the schematic |

## Use

```
make typ MODE=fast     # 127-bit PRBS7 at 32 Mb/s at typical: decisions and errors
make check             # netlists, stimuli, tests, and signoff run on every configuration
```

`make corners` and `make noise` take `MODE=fast` or `MODE=slow` too. The project needs
`signoff`, the sign-off command installed on this machine, together with ngspice, xschem and the
IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open
items, `signoff/pending`, which CI prints. The measurement package `volleyrx` needs numpy,
scipy and matplotlib (`requirements.txt`); `make` installs them into `.venv`.
