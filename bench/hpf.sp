volley_rx input coupling corner
* differential .ac from a 50 ohm source per side into the input coupling, loaded by S1

vdd vdd 0 {vdd}
ven en 0 {vdd}
vint int 0 {vdd}
vint_n int_n 0 0
vpre pre_n 0 0
vfast fast 0 {vdd}
vslow slow 0 0

* floating differential source, common mode held at zero by the 50 ohm pair
vsig sig_p sig_n dc 0 ac 1
rsp sig_p rxp 50
rsn sig_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f
rcm sig_n 0 1g

xin vdd 0 rxp rxn g1p g1n vcm2 vcas rx_input_bias
xbias vdd 0 en vbn rx_bias
xs1 vdd 0 g1p g1n s1p s1n pre_n int fast slow vbn vcas int_n rx_integrator

.control
ac dec 50 10 10meg
let gain = db(v(g1p) - v(g1n))
meas ac top max gain
let edge = top - 3
meas ac corner when gain=edge rise=1
let corner_khz = corner/1e3
print top corner_khz
.endc

.end
