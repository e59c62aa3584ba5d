volley_rx input-referred offset
* a rising staircase from -9 to +9 mV in 0.75 mV steps, one step a bit, in both modes
* with the same mismatch draw; the offset is the input at which the decisions change. Each
* decision is read at the sampler's output Q at the clock fall, where rx_ctrl captures it.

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
.param ts={tclk0-per/4-edge/2}
vstimp stim_p 0 pwl(
+ 0 0 {ts} 0 {ts+edge} {first/2} {ts+1*per} {first/2} {ts+1*per+edge} {(first+1*step)/2}
+ {ts+2*per} {(first+1*step)/2} {ts+2*per+edge} {(first+2*step)/2}
+ {ts+3*per} {(first+2*step)/2} {ts+3*per+edge} {(first+3*step)/2}
+ {ts+4*per} {(first+3*step)/2} {ts+4*per+edge} {(first+4*step)/2}
+ {ts+5*per} {(first+4*step)/2} {ts+5*per+edge} {(first+5*step)/2}
+ {ts+6*per} {(first+5*step)/2} {ts+6*per+edge} {(first+6*step)/2}
+ {ts+7*per} {(first+6*step)/2} {ts+7*per+edge} {(first+7*step)/2}
+ {ts+8*per} {(first+7*step)/2} {ts+8*per+edge} {(first+8*step)/2}
+ {ts+9*per} {(first+8*step)/2} {ts+9*per+edge} {(first+9*step)/2}
+ {ts+10*per} {(first+9*step)/2} {ts+10*per+edge} {(first+10*step)/2}
+ {ts+11*per} {(first+10*step)/2} {ts+11*per+edge} {(first+11*step)/2}
+ {ts+12*per} {(first+11*step)/2} {ts+12*per+edge} {(first+12*step)/2}
+ {ts+13*per} {(first+12*step)/2} {ts+13*per+edge} {(first+13*step)/2}
+ {ts+14*per} {(first+13*step)/2} {ts+14*per+edge} {(first+14*step)/2}
+ {ts+15*per} {(first+14*step)/2} {ts+15*per+edge} {(first+15*step)/2}
+ {ts+16*per} {(first+15*step)/2} {ts+16*per+edge} {(first+16*step)/2}
+ {ts+17*per} {(first+16*step)/2} {ts+17*per+edge} {(first+17*step)/2}
+ {ts+18*per} {(first+17*step)/2} {ts+18*per+edge} {(first+18*step)/2}
+ {ts+19*per} {(first+18*step)/2} {ts+19*per+edge} {(first+19*step)/2}
+ {ts+20*per} {(first+19*step)/2} {ts+20*per+edge} {(first+20*step)/2}
+ {ts+21*per} {(first+20*step)/2} {ts+21*per+edge} {(first+21*step)/2}
+ {ts+22*per} {(first+21*step)/2} {ts+22*per+edge} {(first+22*step)/2}
+ {ts+23*per} {(first+22*step)/2} {ts+23*per+edge} {(first+23*step)/2}
+ {ts+24*per} {(first+23*step)/2} {ts+24*per+edge} {(first+24*step)/2}
+ {ts+25*per} {(first+24*step)/2} )
estimn stim_n 0 stim_p 0 -1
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
save v(clk) v(q) v(stim_p) v(stim_n)

let tstop = tclk0 + 26.5*per
tran 0.5n $&tstop
let vin = v(stim_p) - v(stim_n)
wrdata offset_fast.txt v(clk) v(q) vin

alterparam per=250n
alterparam mode=0
reset
save v(clk) v(q) v(stim_p) v(stim_n)
let tstop = tclk0 + 26.5*per
* 1 ns steps: one mismatch sample stalled at rxp with a timestep too small at 2 ns
tran 1n $&tstop
let vin = v(stim_p) - v(stim_n)
wrdata offset_slow.txt v(clk) v(q) vin
.endc

.end
