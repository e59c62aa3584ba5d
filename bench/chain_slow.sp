volley_rx whole chain at 4 Mb/s
* 32-bit pattern at 10 mV peak differential through 50 ohm per side

.include $ROOT/spice/volley_rx.spice
.include $ROOT/build/stim/chain_slow.inc

* the decisions are the figure, so the truncation-error factor trtol is 50 here, against
* ngspice's 7; reltol stays at the configuration's 1e-4. The largest step stays at the 2 ns
* print step, as in the 32 Mb/s deck, where twice the print step stopped a run at one crossing
* with a timestep too small at rxp (failures note, Solver settings by bench)
.option trtol=50

.param per=250n
.param tstop={4*per + 33.5*per}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 0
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
tran 2n $&tstop 0 2n
wrdata chain.txt v(clk) v(dout)
.endc

.end
