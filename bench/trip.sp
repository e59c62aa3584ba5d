volley_rx trip point without mismatch
* a binary search for the input at which the decision changes, in both modes. S1 keeps about
* 9 % of the previous bit's input in its next window and about 1 % in the one after, so each
* probe is held for three bits and the decision of the second is read, at the fall after the
* third has begun.
* VBN is read with each decision, so that the post can tell that the bias had settled.

.include $ROOT/spice/volley_rx.spice

* the truncation-error factor trtol is 20 here, against ngspice's 7; reltol stays at the
* configuration's 1e-4 (failures note, Solver settings by bench)
.option trtol=20

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per}
.csparam per={per} tclk0={tclk0} vdd_cs={vdd}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* probe edges of about 1 ns through the 50 ohm sources; the coupling capacitors take the
* operating point's input as their zero
vset set 0 dc 0
rset set filt 1k
cset filt 0 0.3p
estimp stim_p 0 filt 0 0.5
estimn stim_n 0 filt 0 -0.5
rsp stim_p rxp 50
rsn stim_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

* the chain without its control logic; the sampler's decision into the flop input of rx_ctrl
xdut vdd 0 rxp rxn clk en mode q rx_front
xloadq q_b q vdd 0 sg13g2_inv_1

.control
let count = 8
let probes = vector(count)*0
let decisions = vector(count)*0
let bias = vector(count)*0
let mode_step = 0.5n
let pass = 0

while pass < 2
  if pass = 1
    alterparam per=250n
    alterparam mode=0
    reset
    * 1 ns steps: one mismatch sample stalled at rxp with a timestep too small at 2 ns
    let mode_step = 1n
  end
  save v(q) v(xdut.vbn)
  alter vset dc = 0

  let low = -12m
  let high = 12m
  let probe = 0
  let m = 0
  let tread = tclk0 + 2.5*per + per/32
  let tend = tread + (count - 1)*3*per + per/16
  stop when time > $&tread
  tran $&mode_step $&tend
  while m < count
    let qv = v(q)[length(v(q)) - 1]
    let decision = 0.5
    if qv > 0.7*vdd_cs
      let decision = 1
      let high = probe
    end
    if qv < 0.3*vdd_cs
      let decision = 0
      let low = probe
    end
    let probes[m] = probe
    let decisions[m] = decision
    let bias[m] = v(xdut.vbn)[length(v(xdut.vbn)) - 1]
    let probe = (low + high)/2
    let m = m + 1
    delete all
    if m < count
      alter vset dc = $&probe
      let tread = tread + 3*per
      stop when time > $&tread
      resume
    end
  end

  if pass = 0
    print probes decisions bias > trip_fast.txt
  else
    print probes decisions bias > trip_slow.txt
  end
  let pass = pass + 1
end
.endc

.end
