volley_rx input-referred offset
* a rising staircase from -9 to +9 mV in 0.75 mV steps, one step a bit, in both modes
* with the same mismatch draw; the offset is the input at which the decisions change

.include $ROOT/spice/volley_rx.spice

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per} first=-9m step=0.75m edge=1n
.csparam per={per} tclk0={tclk0}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* bit k holds first + k*step; each step, and the first one from zero, is a ramp of one edge
* a quarter period before a rise. The input is zero before the staircase, because the
* coupling capacitors take the operating point's input as their zero.
.param tstair={tclk0-per/4-edge/2}
.func stairs(n, ramp) {n < 0.5 ? first*ramp : first + step*(n - 1 + ramp)}
bstp stim_p 0 v = time > tstair ? 0.5*stairs(floor((time-tstair)/per), min(1, (time - tstair - per*floor((time-tstair)/per))/edge)) : 0
bstn stim_n 0 v = -v(stim_p)
rsp stim_p rxp 50
rsn stim_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

xdut vdd 0 rxp rxn clk en mode dout volley_rx

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(stim_p) v(stim_n)

let tstop = tclk0 + 26.5*per
tran 0.5n $&tstop
let vin = v(stim_p) - v(stim_n)
wrdata offset_fast.txt v(clk) v(dout) vin

alterparam per=250n
alterparam mode=0
reset
save v(clk) v(dout) v(stim_p) v(stim_n)
let tstop = tclk0 + 26.5*per
tran 2n $&tstop
let vin = v(stim_p) - v(stim_n)
wrdata offset_slow.txt v(clk) v(dout) vin
.endc

.end
