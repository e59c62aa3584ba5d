volley_rx supply current by block
* the chain of spice/volley_rx.spice with each block on a supply source of its own, so the
* supply bench's total splits by block; 16 periods with alternating 10 mV bits, in both modes

.include $ROOT/spice/volley_rx.spice

.param per=31.25n mode=1
.param tfrom={ceil(400n/per)*per}
.csparam per={per} tfrom={tfrom}

vbias vdd_bias 0 {vdd}
vclkgen vdd_clkgen 0 {vdd}
vinput vdd_input 0 {vdd}
vs1 vdd_s1 0 {vdd}
vcouple vdd_couple 0 {vdd}
vs2 vdd_s2 0 {vdd}
vsampler vdd_sampler 0 {vdd}
vctrl vdd_ctrl 0 {vdd}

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

* the blocks and wire loads of rx_front and volley_rx
xbias vdd_bias 0 en vbn rx_bias
xclk vdd_clkgen 0 clk en mode_q pre1_n int1 pre2_n int2 sclk fclk fast slow int1_n int2_n rx_clkgen
xin vdd_input 0 rxp rxn g1p g1n vcm2 vcas rx_input_bias
xs1 vdd_s1 0 g1p g1n s1p s1n pre1_n int1 fast slow vbn vcas int1_n rx_integrator
xcpl vdd_couple 0 s1p s1n g2p g2n vcm2 pre1_n rx_couple
xs2 vdd_s2 0 g2p g2n s2p s2n pre2_n int2 fast slow vbn vcas int2_n rx_integrator
xsa vdd_sampler 0 s2p s2n sclk q qn en rx_sampler
xctrl vdd_ctrl 0 clk en mode q dout ready mode_q rx_ctrl
xwq q 0 cparasitic C=5f
xwvbn vbn 0 cparasitic C=20f
xwvcas vcas 0 cparasitic C=20f
xwvcm2 vcm2 0 cparasitic C=10f
xwmode mode_q 0 cparasitic C=5f

.control
let blocks = 8
let pass = 0
while pass < 2
  if pass = 1
    alterparam per=250n
    alterparam mode=0
    reset
  end
  save i(vbias) i(vclkgen) i(vinput) i(vs1) i(vcouple) i(vs2) i(vsampler) i(vctrl)
  let tto = tfrom + 16*per
  if pass = 0
    tran 0.5n $&tto
  else
    tran 2n $&tto
  end
  meas tran bias avg i(vbias) from=$&tfrom to=$&tto
  meas tran clkgen avg i(vclkgen) from=$&tfrom to=$&tto
  meas tran input avg i(vinput) from=$&tfrom to=$&tto
  meas tran s1 avg i(vs1) from=$&tfrom to=$&tto
  meas tran couple avg i(vcouple) from=$&tfrom to=$&tto
  meas tran s2 avg i(vs2) from=$&tfrom to=$&tto
  meas tran sampler avg i(vsampler) from=$&tfrom to=$&tto
  meas tran ctrl avg i(vctrl) from=$&tfrom to=$&tto
  if pass = 0
    let fast_bias_ua = -bias*1e6
    let fast_clkgen_ua = -clkgen*1e6
    let fast_input_ua = -input*1e6
    let fast_s1_ua = -s1*1e6
    let fast_couple_ua = -couple*1e6
    let fast_s2_ua = -s2*1e6
    let fast_sampler_ua = -sampler*1e6
    let fast_ctrl_ua = -ctrl*1e6
    let fast_total_ua = fast_bias_ua + fast_clkgen_ua + fast_input_ua + fast_s1_ua + fast_couple_ua + fast_s2_ua + fast_sampler_ua + fast_ctrl_ua
    print fast_bias_ua fast_clkgen_ua fast_input_ua fast_s1_ua fast_couple_ua fast_s2_ua fast_sampler_ua fast_ctrl_ua fast_total_ua
  else
    let slow_bias_ua = -bias*1e6
    let slow_clkgen_ua = -clkgen*1e6
    let slow_input_ua = -input*1e6
    let slow_s1_ua = -s1*1e6
    let slow_couple_ua = -couple*1e6
    let slow_s2_ua = -s2*1e6
    let slow_sampler_ua = -sampler*1e6
    let slow_ctrl_ua = -ctrl*1e6
    let slow_total_ua = slow_bias_ua + slow_clkgen_ua + slow_input_ua + slow_s1_ua + slow_couple_ua + slow_s2_ua + slow_sampler_ua + slow_ctrl_ua
    print slow_bias_ua slow_clkgen_ua slow_input_ua slow_s1_ua slow_couple_ua slow_s2_ua slow_sampler_ua slow_ctrl_ua slow_total_ua
  end
  let pass = pass + 1
end
.endc

.end
