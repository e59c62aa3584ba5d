volley_rx wake-up
* EN rises with the bias at zero current and the divider settled, just after a clock rise,
* which gives the longest wait for READY, and just ahead of one, which gives the bias the least
* time before READY, because the window that follows is the first full one. READY comes
* about 26 periods into a record at 32 Mb/s and 5 at 4 Mb/s, so each record runs on for
* 4 decisions under READY at 32 Mb/s (bits 24 to 27, 0101) and 5 at 4 Mb/s (bits 3 to 7,
* 11110), so that both values are judged in both modes.
* The maximum steps are 0.5 ns at 32 Mb/s and 2 ns at 4 Mb/s, at least 28 steps in each S1
* window; the tolerances below carry the start-up fault runs through the input MIM (55 mohm
* in series), where 0.25 ns and 0.5 ns once did.

.include $ROOT/spice/volley_rx.spice
.include $ROOT/build/stim/wake.inc

* abstol and vntol a decade below the defaults, because the bias leaves its zero-current state
* on picoampere currents; at the defaults a start-up fault run at the slow corner stalled at the
* input MIM with a timestep too small. reltol is 1e-3 here, against the configuration's 1e-4:
* both rows read within 0.02 ns of it at every corner, and the start-up fault entries gave the
* same verdicts at every corner (failures note, Solver settings by bench)
.option abstol=1e-13 vntol=1e-7 reltol=1e-3

.param per=31.25n mode=1 phase=0.5n
.param ten={2*per + phase}
.csparam per={per}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten-0.25n} 0 {ten+0.25n} {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})
* 50 ohm from the pattern of the mode that runs, 1 Tohm from the other
.param rfast={mode > 0.5 ? 50 : 1e12} rslow={mode > 0.5 ? 1e12 : 50}
rspf fast_p rxp {rfast}
rsnf fast_n rxn {rfast}
rsps slow_p rxp {rslow}
rsns slow_n rxn {rslow}
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

xdut vdd 0 rxp rxn clk en mode dout ready volley_rx
* DOUT and READY each into a kit gate input over a wire
xwdout dout 0 cparasitic C=20f
xload dout_b dout vdd 0 sg13g2_inv_1
xwready ready 0 cparasitic C=20f
xloadr ready_b ready vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames

* fast mode
alterparam phase=0.5n
reset
save v(clk) v(dout) v(ready)
let tstop = 30.5*per
tran 0.5n $&tstop 0 0.5n
wrdata wake_fast_1.txt v(clk) v(dout) v(ready)

alterparam phase=30.5n
reset
save v(clk) v(dout) v(ready)
let tstop = 30.5*per
tran 0.5n $&tstop 0 0.5n
wrdata wake_fast_2.txt v(clk) v(dout) v(ready)

* slow mode
alterparam per=250n
alterparam mode=0
alterparam phase=0.5n
reset
save v(clk) v(dout) v(ready)
let tstop = 10.5*per
tran 2n $&tstop 0 2n
wrdata wake_slow_1.txt v(clk) v(dout) v(ready)

alterparam phase=249n
reset
save v(clk) v(dout) v(ready)
let tstop = 10.5*per
tran 2n $&tstop 0 2n
wrdata wake_slow_2.txt v(clk) v(dout) v(ready)
.endc

.end
