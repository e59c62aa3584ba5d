volley_rx integration window
* S1 and S2 at 32 Mb/s with a held input: when integration starts against INT1, how far S1's
* outputs move while S2 integrates, and what the sampler does to S2's outputs

.include $ROOT/spice/volley_rx.spice

.param per=31.25n
.param tclk0={ceil(400n/per)*per}
.csparam per={per} tclk0={tclk0} vhalf={vdd/2} vtop={vdd}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})
rsp rxp 0 50
rsn rxn 0 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

* the chain without its control logic; the sampler's decision into the flop input of rx_ctrl
xdut vdd 0 rxp rxn clk en mode q rx_front
xloadq q_b q vdd 0 sg13g2_inv_1

.control
save v(clk) v(xdut.pre1_n) v(xdut.int1) v(xdut.int2) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
save v(xdut.g2p) v(xdut.g2n) v(xdut.xs1.pp) v(xdut.xs1.taili)
let tstop = tclk0 + 2*per
tran 0.02n $&tstop
let s1 = (v(xdut.s1p) + v(xdut.s1n))/2
let s2 = (v(xdut.s2p) + v(xdut.s2n))/2
let g2 = (v(xdut.g2p) + v(xdut.g2n))/2

* S1 window of the period from tclk0
meas tran ton when v(xdut.int1)=$&vhalf rise=1 td=$&tclk0
meas tran toff when v(xdut.int1)=$&vhalf fall=1 td=$&tclk0
meas tran s1on find s1 at=$&ton
meas tran s1off find s1 at=$&toff
let droop = s1on - s1off
let level20 = s1on - 0.2*droop
let level60 = s1on - 0.6*droop
meas tran t20 when s1=$&level20 fall=1 td=$&ton
meas tran t60 when s1=$&level60 fall=1 td=$&ton

* straight line through 20 % and 60 % of the droop, back to zero droop
let start_ns = (t20 - 0.5*(t60 - t20) - ton)*1e9
meas tran tpre when v(xdut.pre1_n)=$&vhalf rise=1 td=$&tclk0
let overlap_ns = (tpre - ton)*1e9

* S1 output and S2 input while S2 integrates, from 1 ns after the fall of INT1 to the clock rise
let tfrom = toff + 1n
meas tran tend when v(xdut.int2)=$&vhalf fall=1 td=$&tfrom
meas tran t2on when v(xdut.int2)=$&vhalf rise=1 td=$&ton
let trise = tclk0 + per - 0.2n
meas tran s1held find s1 at=$&tfrom
meas tran s1end find s1 at=$&trise
meas tran g2on find g2 at=$&tfrom
meas tran g2end find g2 at=$&trise
let hold_mv = (s1end - s1held)*1e3
let s2_input_mv = (g2end - g2on)*1e3

* sampler: S2 output above VDD after its reset, and the kick after the decision
let tlate = t2on + 2n
meas tran s2top max s2 from=$&t2on to=$&tlate
let lift_mv = (s2top - vtop)*1e3
meas tran s2read find s2 at=$&tend
let tkick = tend + 3n
meas tran s2low min s2 from=$&tend to=$&tkick
let kick_mv = (s2low - s2read)*1e3
let droop_mv = droop*1e3
print droop_mv start_ns overlap_ns hold_mv s2_input_mv lift_mv kick_mv

set wr_singlescale
set wr_vecnames
wrdata window.txt v(clk) v(xdut.int1) v(xdut.int2) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.g2p) v(xdut.g2n) v(xdut.xs1.pp) v(xdut.xs1.taili)
.endc

.end
