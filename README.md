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

RESULTS_TABLE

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
