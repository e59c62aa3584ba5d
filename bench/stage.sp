volley_rx one-stage gain bench
* S1 differential output at the fall of INT1, from alternate bits of +0.5 and -0.5 mV

.include $ROOT/spice/volley_rx.spice
.include $ROOT/build/xschem/rx_bias.spice
.include $ROOT/build/xschem/rx_clkgen.spice
.include $ROOT/build/xschem/rx_input_bias.spice
.include $ROOT/build/xschem/rx_couple.spice
.include $ROOT/build/xschem/rx_sampler.spice

.param per=31.25n
.param tclk0={ceil(400n/per)*per} amp=1m edge=0.5n
.csparam per={per} tclk0={tclk0} amp={amp} vdd={vdd}

vdd vdd 0 {vdd}
* enable after an operating point with every stage in precharge
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* alternate bits from tclk0, bit 0 positive, each changing a quarter period before a clock rise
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
save v(xdut.int1) v(xdut.s1p) v(xdut.s1n)

let tstop = tclk0 + 4*per
tran 0.5n $&tstop
let diff = v(xdut.s1p) - v(xdut.s1n)
let half = vdd/2

* S1 integrates bit 2 (+) and bit 3 (-) in the third and fourth periods, and INT1 falls at the
* end of each window. The times start negative, so a fall that is not found fails the figure.
let from = tclk0 + 2*per
let tplus = -1
let tminus = -1
meas tran tplus when v(xdut.int1)=$&half fall=1 td=$&from
meas tran tminus when v(xdut.int1)=$&half fall=2 td=$&from
let fast_db = -99
let cm_v = 0
if (tplus > 0) & (tminus > tplus)
  meas tran dplus find diff at=$&tplus
  meas tran dminus find diff at=$&tminus
  meas tran cp find v(xdut.s1p) at=$&tminus
  meas tran cn find v(xdut.s1n) at=$&tminus
  let cm_v = (cp + cn)/2
  if (dplus - dminus) > 0
    let fast_db = 20*log10((dplus - dminus)/amp)
  end
end
print fast_db cm_v tplus tminus
.endc

.end
