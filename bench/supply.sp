volley_rx supply current
* mean supply current over 16 periods with alternating 10 mV bits, in both modes

.include $ROOT/spice/volley_rx.spice

* the truncation-error factor trtol is 20 here, against ngspice's 7; reltol stays at the
* configuration's 1e-4 (failures note, Solver settings by bench)
.option trtol=20

.param per=31.25n mode=1
.param tfrom={ceil(400n/per)*per}
.csparam per={per} tfrom={tfrom}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})
vstimp stim_p 0 pulse(2.5m -2.5m {per*0.75} 0.5n 0.5n {per-0.5n} {2*per})
vstimn stim_n 0 pulse(-2.5m 2.5m {per*0.75} 0.5n 0.5n {per-0.5n} {2*per})
rsp stim_p rxp 50
rsn stim_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

xdut vdd 0 rxp rxn clk en mode dout ready volley_rx

.control
save i(vdd)

let tto = tfrom + 16*per
tran 0.5n $&tto
meas tran ifast avg i(vdd) from=$&tfrom to=$&tto
let fast_ua = -ifast*1e6
print fast_ua

alterparam per=250n
alterparam mode=0
reset
save i(vdd)
let tto = tfrom + 16*per
tran 2n $&tto
meas tran islow avg i(vdd) from=$&tfrom to=$&tto
let slow_ua = -islow*1e6
print slow_ua
.endc

.end
