volley_rx input-referred offset
* a binary search for the input at which the decision changes, in both modes with the same
* mismatch draw. Each probe is held for two bits, because the decision on a bit reaches the
* sampler's Q one period later, at the fall where rx_ctrl captures it. The transient is paused
* at each of those falls to set the next probe.

.include $ROOT/spice/volley_rx.spice

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per}
.csparam per={per} tclk0={tclk0} vdd_cs={vdd}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* probe edges of about 1 ns through the 50 ohm sources. The input is zero until the first
* probe is set, because the coupling capacitors take the operating point's input as their zero.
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
let count = 7
let probes = vector(count)*0
let decisions = vector(count)*0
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
  save v(q)
  alter vset dc = 0

  * a decision a probe, read just after the fall that follows its first bit
  let low = -12m
  let high = 12m
  let probe = 0
  let m = 0
  let tread = tclk0 + 1.5*per + per/32
  let tend = tread + (count - 1)*2*per + per/16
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
    let probe = (low + high)/2
    let m = m + 1
    delete all
    if m < count
      alter vset dc = $&probe
      let tread = tread + 2*per
      stop when time > $&tread
      resume
    end
  end

  if pass = 0
    print probes decisions > offset_fast.txt
  else
    print probes decisions > offset_slow.txt
  end
  let pass = pass + 1
end
.endc

.end
