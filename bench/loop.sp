volley_rx cross-coupled loop gain
* gm of the cross pair over gm of the cascode on each cascode source, at mid-window

.include $ROOT/spice/volley_rx.spice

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

xdut vdd 0 rxp rxn clk en mode dout volley_rx

.control
let gain = 0

* fast mode
* reset drops the device saves, so they are given before each run
save @n.xdut.xs1.xm3b.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm3f.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm4b.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm4f.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5n.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5nf.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5p.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5pf.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm3b.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm3f.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm4b.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm4f.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5n.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5nf.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5p.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5pf.nsg13_lv_nmos[gm]
let tstop = tclk0 + 2*per
let tstep = per/60
tran $&tstep $&tstop

* s1 integrates after the rise, s2 after the fall
let tmid1 = tclk0 + per/4 + 1n
let tmid2 = tclk0 + 3*per/4
let cross_n = @n.xdut.xs1.xm3b.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm3f.nsg13_lv_nmos[gm]
let cross_p = @n.xdut.xs1.xm4b.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm4f.nsg13_lv_nmos[gm]
let ratio_n = cross_n/(@n.xdut.xs1.xm5n.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm5nf.nsg13_lv_nmos[gm])
let ratio_p = cross_p/(@n.xdut.xs1.xm5p.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm5pf.nsg13_lv_nmos[gm])
meas tran s1n_fast find ratio_n at=$&tmid1
meas tran s1p_fast find ratio_p at=$&tmid1
let gain = max(gain, max(s1n_fast, s1p_fast))
let cross_n = @n.xdut.xs2.xm3b.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm3f.nsg13_lv_nmos[gm]
let cross_p = @n.xdut.xs2.xm4b.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm4f.nsg13_lv_nmos[gm]
let ratio_n = cross_n/(@n.xdut.xs2.xm5n.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm5nf.nsg13_lv_nmos[gm])
let ratio_p = cross_p/(@n.xdut.xs2.xm5p.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm5pf.nsg13_lv_nmos[gm])
meas tran s2n_fast find ratio_n at=$&tmid2
meas tran s2p_fast find ratio_p at=$&tmid2
let gain = max(gain, max(s2n_fast, s2p_fast))

* slow mode, base devices alone
alterparam per=250n
alterparam mode=0
reset
save @n.xdut.xs1.xm3b.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm3f.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm4b.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm4f.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5n.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5nf.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5p.nsg13_lv_nmos[gm]
save @n.xdut.xs1.xm5pf.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm3b.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm3f.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm4b.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm4f.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5n.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5nf.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5p.nsg13_lv_nmos[gm]
save @n.xdut.xs2.xm5pf.nsg13_lv_nmos[gm]
let tstop = tclk0 + 2*per
let tstep = per/60
tran $&tstep $&tstop

* s1 integrates after the rise, s2 after the fall
let tmid1 = tclk0 + per/4 + 1n
let tmid2 = tclk0 + 3*per/4
let cross_n = @n.xdut.xs1.xm3b.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm3f.nsg13_lv_nmos[gm]
let cross_p = @n.xdut.xs1.xm4b.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm4f.nsg13_lv_nmos[gm]
let ratio_n = cross_n/(@n.xdut.xs1.xm5n.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm5nf.nsg13_lv_nmos[gm])
let ratio_p = cross_p/(@n.xdut.xs1.xm5p.nsg13_lv_nmos[gm] + @n.xdut.xs1.xm5pf.nsg13_lv_nmos[gm])
meas tran s1n_slow find ratio_n at=$&tmid1
meas tran s1p_slow find ratio_p at=$&tmid1
let gain = max(gain, max(s1n_slow, s1p_slow))
let cross_n = @n.xdut.xs2.xm3b.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm3f.nsg13_lv_nmos[gm]
let cross_p = @n.xdut.xs2.xm4b.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm4f.nsg13_lv_nmos[gm]
let ratio_n = cross_n/(@n.xdut.xs2.xm5n.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm5nf.nsg13_lv_nmos[gm])
let ratio_p = cross_p/(@n.xdut.xs2.xm5p.nsg13_lv_nmos[gm] + @n.xdut.xs2.xm5pf.nsg13_lv_nmos[gm])
meas tran s2n_slow find ratio_n at=$&tmid2
meas tran s2p_slow find ratio_p at=$&tmid2
let gain = max(gain, max(s2n_slow, s2p_slow))

print gain
.endc

.end
