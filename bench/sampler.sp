volley_rx sampler decision delay
* bits of +1 and -1 mV in turn, four about each S2 output common mode, so that Q changes
* every period; the delay runs from the clock rise to Q crossing half the supply

.param per=31.25n edge=0.2n delta=1m rs=100
.param cm_low=0.45 cm_high=0.75 bits=8
.param tclk0={2*per} ramp=0.5n
.csparam per={per} tclk0={tclk0} bits={bits} vdd={vdd}

* the supply and the clock through small resistances: from ideal sources ngspice stopped with
* a timestep too small at the clock fall
vdd supply 0 {vdd}
rdd supply vdd 0.1
* EN low through the operating point sets QN, so Q starts low
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vclk clock 0 pulse(0 {vdd} {tclk0-edge/2} {edge} {edge} {per/2-edge} {per})
rclk clock clk 50

* bit k is held from a quarter period before rise k, even bits positive
.param t0={tclk0-per/4}
vcm cm 0 pwl(0 {cm_low} {t0+4*per} {cm_low} {t0+4*per+ramp} {cm_high})
vdp srcp cm pwl(0 0 {t0} 0 {t0+ramp} {delta/2}
+ {t0+1*per} {delta/2} {t0+1*per+ramp} {-delta/2}
+ {t0+2*per} {-delta/2} {t0+2*per+ramp} {delta/2}
+ {t0+3*per} {delta/2} {t0+3*per+ramp} {-delta/2}
+ {t0+4*per} {-delta/2} {t0+4*per+ramp} {delta/2}
+ {t0+5*per} {delta/2} {t0+5*per+ramp} {-delta/2}
+ {t0+6*per} {-delta/2} {t0+6*per+ramp} {delta/2}
+ {t0+7*per} {delta/2} {t0+7*per+ramp} {-delta/2})
edn srcn cm srcp cm -1
rsp srcp inp {rs}
rsn srcn inn {rs}

xdut vdd 0 inp inn clk q qn en rx_sampler
* flop input of rx_ctrl and the wire to it
xloadq q_b q vdd 0 sg13g2_inv_1
xwq q 0 cparasitic C=5f

.control
save v(clk) v(q)
let tstop = tclk0 + (bits - 0.5)*per
tran 10p $&tstop

let half = vdd/2
let worst = 0
let k = 0
while k < bits
  let rise = k + 1
  let tclk = -1
  let tq = -1
  let level = -1
  meas tran tclk when v(clk)=$&half rise=$&rise
  let tfall = tclk + per/2
  meas tran tq when v(q)=$&half cross=1 td=$&tclk
  meas tran level find v(q) at=$&tfall
  let wanted = (k % 2) = 0
  let right = (level gt -0.5) & ((level gt half) = wanted)
  if (tclk > 0) & (tq > tclk) & (tq < tfall) & right
    let delay = (tq - tclk)*1e9
    echo bit $&k delay $&delay ns
    if delay > worst
      let worst = delay
    end
  else
    echo bit $&k wrong or missing
    let worst = 1e3
  end
  let k = k + 1
end
let delay_ns = worst
print delay_ns
.endc

.end
