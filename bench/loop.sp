volley_rx cross-coupled loop gain
* gm of the cross devices over gm of the cascodes on each cascode source, at mid-window, in both
* stages and modes. An extracted netlist numbers its devices, so volleyrx finds them by their
* connections and writes the control block. vid is zero except where volleyrx searches for the
* input that balances S2.

.include $HEADER
.include $NETLIST
.include $TOP

* ngspice's truncation-error factor (trtol 7) stays here: at 20, balanced mismatch sample 1 at
* the slow corner, 1.08 V, -20 C stopped with a timestep too small at rx_clkgen's clock enable
* (failures note, Solver settings by bench)

.param per=31.25n mode=1 vid=0
.param tclk0={ceil(400n/per)*per}
.csparam per={per} tclk0={tclk0}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* differential input from 50 ohm. It steps with EN, after the operating point, because the input
* coupling blocks dc; its time constant of about 24 us holds the step through the run.
vsp sp 0 pwl(0 0 5n 0 5.5n {vid/2})
vsn sn 0 pwl(0 0 5n 0 5.5n {-vid/2})
rsp rxp sp 50
rsn rxn sn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

* the chain without its control logic; the sampler's decision into the flop input of rx_ctrl
xdut vdd 0 rxp rxn clk en mode q rx_front
xloadq q_b q vdd 0 sg13g2_inv_1

.end
