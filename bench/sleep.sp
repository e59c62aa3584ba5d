volley_rx powered-down current
* EN low with the clock running at 32 MHz, mean over ten periods, divider chain on

.include $ROOT/spice/volley_rx.spice

.param per=31.25n

vdd vdd 0 {vdd}
ven en 0 0
vmode mode 0 {vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})
rsp rxp 0 50
rsn rxn 0 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

xdut vdd 0 rxp rxn clk en mode dout ready volley_rx

.control
save i(vdd) v(xdut.xfront.vcas) v(xdut.xfront.vcm2)
tran 0.5n 375n
meas tran isleep avg i(vdd) from=62.5n to=375n
meas tran vcas0 find v(xdut.xfront.vcas) at=0
meas tran vcm20 find v(xdut.xfront.vcm2) at=0
let current_ua = -isleep*1e6

* the taps must be settled by the operating point, or the transient started from a guess
if vcas0 < 0.5 or vcm20 < 0.4
  let current_ua = 999
end
print vcas0 vcm20 current_ua
.endc

.end
