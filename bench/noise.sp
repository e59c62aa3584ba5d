volley_rx input-referred noise estimate
* .noise on S1 held at mid-window; the output current of each side is taken by a 0 V
* source at the mid-window output level, and their difference is the output

.param vmid={vdd-0.11} mode=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
vint int 0 {vdd}
vint_n int_n 0 0
vpre pre_n 0 {vdd}
vfast fast 0 {mode*vdd}
vslow slow 0 {(1-mode)*vdd}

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

* outputs frozen at mid-window
vhold hold 0 {vmid}
vop hold s1p 0
von hold s1n 0
hout out 0 poly(2) vop von 0 1 -1
rout out 0 1g

.control
set wr_singlescale
set wr_vecnames

* 32 Mb/s, then 4 Mb/s with the base devices alone
op
print v(vbn) v(s1p) v(xs1.pp) v(xs1.tailx)
if v(vbn) < 0.15
  echo "the bias did not start in the operating point"
  quit 1
end
noise v(out) vsig dec 20 1k 10g
setplot noise1
wrdata noise_fast.txt inoise_spectrum

alterparam mode=0
reset
op
print v(vbn) v(s1p) v(xs1.pp) v(xs1.tailx)
if v(vbn) < 0.15
  echo "the bias did not start in the operating point"
  quit 1
end
noise v(out) vsig dec 20 1k 10g
setplot noise3
wrdata noise_slow.txt inoise_spectrum
.endc

.end
