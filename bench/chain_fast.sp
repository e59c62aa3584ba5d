volley_rx whole chain at 32 Mb/s
* 127-bit PRBS7 at 10 mV peak differential through 50 ohm per side

.include $ROOT/spice/volley_rx.spice
.include $ROOT/build/stim/chain_fast.inc

* the decisions are the figure, so the truncation-error factor trtol is 50 here, against
* ngspice's 7; reltol stays at the configuration's 1e-4. The largest step stays at the 0.5 ns
* print step: with 1 ns the run at ss_bcs, 1.08 V, 85 C stopped in its lead with a timestep too
* small at rxp (failures note, Solver settings by bench)
.option trtol=50

.param per=31.25n
.param tstop={20*per + 128.5*per}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})
rsp stim_p rxp 50
rsn stim_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

xdut vdd 0 rxp rxn clk en mode dout ready volley_rx
* DOUT into a kit gate input over a wire
xwdout dout 0 cparasitic C=20f
xload dout_b dout vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dout)
tran 0.5n $&tstop 0 0.5n
wrdata chain.txt v(clk) v(dout)
.endc

.end
