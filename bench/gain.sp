volley_rx gain bench
* two-stage gain at the end of the S2 window from alternate bits of +0.5 and -0.5 mV

.include $ROOT/spice/volley_rx.spice

* the truncation-error factor trtol is 20 here, against ngspice's 7; reltol stays at the
* configuration's 1e-4 (failures note, Solver settings by bench)
.option trtol=20

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per} amp=1m edge=0.5n
.csparam per={per} tclk0={tclk0} amp={amp} vhalf={vdd/2}

vdd vdd 0 {vdd}
* enable after an operating point with every stage in precharge
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* alternate bits from tclk0, each changing a quarter period before a clock rise; zero
* before them, because the coupling capacitors take the operating point's input as zero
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

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.int2) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)

* fast mode: bit 4 is +, bit 5 is -, each read at the end of its S2 window
let tstop = tclk0 + 7*per
tran 0.5n $&tstop
let diff = v(xdut.s2p) - v(xdut.s2n)
* each S2 window ends at the fall of INT2, a gate delay after the clock rise
let tfrom = tclk0 + 4.75*per
meas tran tpf when v(xdut.int2)=$&vhalf fall=1 td=$&tfrom
let tfrom = tclk0 + 5.75*per
meas tran tnf when v(xdut.int2)=$&vhalf fall=1 td=$&tfrom
meas tran dpf find diff at=$&tpf
meas tran dnf find diff at=$&tnf
meas tran cpf find v(xdut.s2p) at=$&tnf
meas tran cnf find v(xdut.s2n) at=$&tnf
let fast_db = 20*log10(abs(dpf-dnf)/amp)
let cm_fast_v = (cpf+cnf)/2
if (dpf - dnf) <= 0
  let fast_db = -99
end
print fast_db cm_fast_v
wrdata waves_fast.txt v(clk) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)

alterparam per=250n
alterparam mode=0
reset
save v(clk) v(xdut.int2) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
let tstop = tclk0 + 7*per
tran 2n $&tstop
let diff = v(xdut.s2p) - v(xdut.s2n)
* each S2 window ends at the fall of INT2, a gate delay after the clock rise
let tfrom = tclk0 + 4.75*per
meas tran tps when v(xdut.int2)=$&vhalf fall=1 td=$&tfrom
let tfrom = tclk0 + 5.75*per
meas tran tns when v(xdut.int2)=$&vhalf fall=1 td=$&tfrom
meas tran dps find diff at=$&tps
meas tran dns find diff at=$&tns
meas tran cps find v(xdut.s2p) at=$&tns
meas tran cns find v(xdut.s2n) at=$&tns
let slow_db = 20*log10(abs(dps-dns)/amp)
let cm_slow_v = (cps+cns)/2
if (dps - dns) <= 0
  let slow_db = -99
end
print slow_db cm_slow_v
wrdata waves_slow.txt v(clk) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
.endc

.end
