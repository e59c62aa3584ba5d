volley_rx levels at the end of the window
* cascode drain-source voltage, cross-pair tails and the S2 input common mode, worst of both stages and modes

.include $ROOT/spice/volley_rx.spice

* the truncation-error factor trtol is 20 here, against ngspice's 7; reltol stays at the
* configuration's 1e-4 (failures note, Solver settings by bench)
.option trtol=20

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per}
.csparam per={per} tclk0={tclk0}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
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
save v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.g2p) v(xdut.g2n)
save v(xdut.xs1.pp) v(xdut.xs1.pn) v(xdut.xs1.tailx) v(xdut.xs1.tailxf)
save v(xdut.xs2.pp) v(xdut.xs2.pn) v(xdut.xs2.tailx) v(xdut.xs2.tailxf)
let cascode_v = 9
let tail_v = 9
let s2_cm_v = 9

* fast mode, both cross tails conduct; steps of at most 0.25 ns, because the input MIM stalled
* this transient with a timestep too small at the slow corner, 1.08 V, 85 C
let tstop = tclk0 + 2*per
tran 0.5n $&tstop 0 0.25n

* s1 ends its window at the fall, s2 at the next rise
let tend1 = tclk0 + per/2 - 0.05n
let tend2 = tclk0 + per - 0.05n
let vds_cs1p_fast = v(xdut.s1p) - v(xdut.xs1.pp)
meas tran cs1p_fast find vds_cs1p_fast at=$&tend1
let vds_cs1n_fast = v(xdut.s1n) - v(xdut.xs1.pn)
meas tran cs1n_fast find vds_cs1n_fast at=$&tend1
meas tran ts1tailx_fast find v(xdut.xs1.tailx) at=$&tend1
meas tran ts1tailxf_fast find v(xdut.xs1.tailxf) at=$&tend1
let cascode_v = min(cascode_v, min(cs1p_fast, cs1n_fast))
let tail_v = min(tail_v, ts1tailx_fast)
let tail_v = min(tail_v, ts1tailxf_fast)
let vds_cs2p_fast = v(xdut.s2p) - v(xdut.xs2.pp)
meas tran cs2p_fast find vds_cs2p_fast at=$&tend2
let vds_cs2n_fast = v(xdut.s2n) - v(xdut.xs2.pn)
meas tran cs2n_fast find vds_cs2n_fast at=$&tend2
meas tran ts2tailx_fast find v(xdut.xs2.tailx) at=$&tend2
meas tran ts2tailxf_fast find v(xdut.xs2.tailxf) at=$&tend2
let cascode_v = min(cascode_v, min(cs2p_fast, cs2n_fast))
let tail_v = min(tail_v, ts2tailx_fast)
let tail_v = min(tail_v, ts2tailxf_fast)
meas tran gp_fast find v(xdut.g2p) at=$&tend2
meas tran gn_fast find v(xdut.g2n) at=$&tend2
let s2_cm_v = min(s2_cm_v, (gp_fast + gn_fast)/2)

* slow mode, the fast cross tail floats
alterparam per=250n
alterparam mode=0
reset
let tstop = tclk0 + 2*per
tran 2n $&tstop

* s1 ends its window at the fall, s2 at the next rise
let tend1 = tclk0 + per/2 - 0.05n
let tend2 = tclk0 + per - 0.05n
let vds_cs1p_slow = v(xdut.s1p) - v(xdut.xs1.pp)
meas tran cs1p_slow find vds_cs1p_slow at=$&tend1
let vds_cs1n_slow = v(xdut.s1n) - v(xdut.xs1.pn)
meas tran cs1n_slow find vds_cs1n_slow at=$&tend1
meas tran ts1tailx_slow find v(xdut.xs1.tailx) at=$&tend1
let cascode_v = min(cascode_v, min(cs1p_slow, cs1n_slow))
let tail_v = min(tail_v, ts1tailx_slow)
let vds_cs2p_slow = v(xdut.s2p) - v(xdut.xs2.pp)
meas tran cs2p_slow find vds_cs2p_slow at=$&tend2
let vds_cs2n_slow = v(xdut.s2n) - v(xdut.xs2.pn)
meas tran cs2n_slow find vds_cs2n_slow at=$&tend2
meas tran ts2tailx_slow find v(xdut.xs2.tailx) at=$&tend2
let cascode_v = min(cascode_v, min(cs2p_slow, cs2n_slow))
let tail_v = min(tail_v, ts2tailx_slow)
meas tran gp_slow find v(xdut.g2p) at=$&tend2
meas tran gn_slow find v(xdut.g2n) at=$&tend2
let s2_cm_v = min(s2_cm_v, (gp_slow + gn_slow)/2)

print cascode_v tail_v s2_cm_v
.endc

.end
