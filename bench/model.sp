volley_rx stage runs for the real-number model
* the chain with alternate bits of +0.5 and -0.5 mV, as in the gain bench, for the droop, the
* differential ramp and the mid-window operating points of S1 and S2 in both modes. An
* extracted netlist numbers its devices, so volleyrx finds them by their connections and
* writes the control block.

.include $HEADER
.include $NETLIST
.include $TOP

* the truncation-error factor trtol is 20 here, against ngspice's 7; reltol stays at the
* configuration's 1e-4 (failures note, Solver settings by bench)
.option trtol=20

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per} amp=1m edge=0.5n
.csparam per={per} tclk0={tclk0}

vdd vdd 0 {vdd}
* enable after an operating point with every stage in precharge
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* alternate bits from tclk0, bit 0 positive, each changing a quarter period before a clock rise;
* zero before them, because the coupling capacitors take the operating point's input as zero
.param t1={tclk0-per/4-edge/2}
vstimp stim_p 0 pwl(0 0 {t1} 0 {t1+edge} {amp/4} {t1+per} {amp/4} {t1+per+edge} {-amp/4} {t1+2*per} {-amp/4} {t1+2*per+edge} {amp/4}) r={t1+edge}
vstimn stim_n 0 pwl(0 0 {t1} 0 {t1+edge} {-amp/4} {t1+per} {-amp/4} {t1+per+edge} {amp/4} {t1+2*per} {amp/4} {t1+2*per+edge} {-amp/4}) r={t1+edge}
rsp stim_p rxp 50
rsn stim_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

* the chain without its control logic; the sampler's decision into the flop input of rx_ctrl
xdut vdd 0 rxp rxn clk en mode q rx_front
xloadq q_b q vdd 0 sg13g2_inv_1

.end
