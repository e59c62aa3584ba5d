volley_rx input-referred offset
* a rising staircase from -9 to +9 mV in 0.75 mV steps, one step a bit, in both modes
* with the same mismatch draw; the offset is the input at which the decisions change. Each
* decision is read at the sampler's output Q at the clock fall, where rx_ctrl captures it.
* A staircase rather than a search, because S1 keeps about 9 % of the previous bit's input
* in its next window, and a step of one level keeps that share alike for every sample. The
* run stops once the decisions have changed. The 4 Mb/s staircase starts six levels (4.5 mV)
* below the level at which the 32 Mb/s decisions changed, on the same grid of levels, because
* the two trips of one sample lay within 2.25 mV of each other on 12 samples at tt and slow;
* one whose first level does not decide 0 is run again six levels lower. At 4 Mb/s a level lasts 250 ns, and the
* input coupling (RS CC1 = 24 us) loses the staircase's mean as it climbs: estimated from the
* mean level and its time, that droop moved the trip by about -0.5 mV when the staircase
* started at -9 mV, and by about -0.15 mV from six levels below the trip.

.include $ROOT/spice/volley_rx.spice

* the configuration's solver settings stand here, ngspice's truncation-error factor (trtol 7)
* among them: at trtol 20, with abstol and vntol a decade below the defaults or without, samples
* at the slow corner stopped with a timestep too small at rxp or at rx_clkgen's clock enable
* (failures note, Solver settings by bench)

.param per=31.25n mode=1
.param tclk0={ceil(400n/per)*per} first=-9m step=0.75m edge=1n
.csparam per={per} tclk0={tclk0} vdd_cs={vdd} bottom_cs={first} lsb_cs={step}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.5n {vdd})
vmode mode 0 {mode*vdd}
vclk clk 0 pulse(0 {vdd} {per-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* bit k holds first + k*step; each step, and the first one from zero, is a ramp of one edge
* a quarter period before a rise. The input is zero before the staircase, because the
* coupling capacitors take the operating point's input as their zero.
.param ts={tclk0-per/4-edge/2}
vstimp stim_p 0 pwl(
+ 0 0 {ts} 0 {ts+edge} {first/2} {ts+1*per} {first/2} {ts+1*per+edge} {(first+1*step)/2}
+ {ts+2*per} {(first+1*step)/2} {ts+2*per+edge} {(first+2*step)/2}
+ {ts+3*per} {(first+2*step)/2} {ts+3*per+edge} {(first+3*step)/2}
+ {ts+4*per} {(first+3*step)/2} {ts+4*per+edge} {(first+4*step)/2}
+ {ts+5*per} {(first+4*step)/2} {ts+5*per+edge} {(first+5*step)/2}
+ {ts+6*per} {(first+5*step)/2} {ts+6*per+edge} {(first+6*step)/2}
+ {ts+7*per} {(first+6*step)/2} {ts+7*per+edge} {(first+7*step)/2}
+ {ts+8*per} {(first+7*step)/2} {ts+8*per+edge} {(first+8*step)/2}
+ {ts+9*per} {(first+8*step)/2} {ts+9*per+edge} {(first+9*step)/2}
+ {ts+10*per} {(first+9*step)/2} {ts+10*per+edge} {(first+10*step)/2}
+ {ts+11*per} {(first+10*step)/2} {ts+11*per+edge} {(first+11*step)/2}
+ {ts+12*per} {(first+11*step)/2} {ts+12*per+edge} {(first+12*step)/2}
+ {ts+13*per} {(first+12*step)/2} {ts+13*per+edge} {(first+13*step)/2}
+ {ts+14*per} {(first+13*step)/2} {ts+14*per+edge} {(first+14*step)/2}
+ {ts+15*per} {(first+14*step)/2} {ts+15*per+edge} {(first+15*step)/2}
+ {ts+16*per} {(first+15*step)/2} {ts+16*per+edge} {(first+16*step)/2}
+ {ts+17*per} {(first+16*step)/2} {ts+17*per+edge} {(first+17*step)/2}
+ {ts+18*per} {(first+17*step)/2} {ts+18*per+edge} {(first+18*step)/2}
+ {ts+19*per} {(first+18*step)/2} {ts+19*per+edge} {(first+19*step)/2}
+ {ts+20*per} {(first+19*step)/2} {ts+20*per+edge} {(first+20*step)/2}
+ {ts+21*per} {(first+20*step)/2} {ts+21*per+edge} {(first+21*step)/2}
+ {ts+22*per} {(first+21*step)/2} {ts+22*per+edge} {(first+22*step)/2}
+ {ts+23*per} {(first+22*step)/2} {ts+23*per+edge} {(first+23*step)/2}
+ {ts+24*per} {(first+23*step)/2} {ts+24*per+edge} {(first+24*step)/2}
+ {ts+25*per} {(first+24*step)/2} )
estimn stim_n 0 stim_p 0 -1
rsp stim_p rxp 50
rsn stim_n rxn 50
* pad and wiring at each input
cpadp rxp 0 200f
cpadn rxn 0 200f

* the chain without its control logic; the sampler's decision into the flop input of rx_ctrl
xdut vdd 0 rxp rxn clk en mode q rx_front
xloadq q_b q vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
let mode_step = 0.5n
let pass = 0
* the lowest level of the staircase, and the first level of the 4 Mb/s one
set bottom = "$&bottom_cs"
set first_slow = "$&bottom_cs"

while pass < 2
  if pass = 1
    alterparam per=250n
    alterparam mode=0
    alterparam first = $first_slow
    reset
    * 1 ns steps: one mismatch sample stalled at rxp with a timestep too small at 2 ns
    let mode_step = 1n
  end
  save v(clk) v(q) v(stim_p) v(stim_n)

  * the decision on step k is read at the fall that follows the next rise, and the run stops
  * once three steps in a row above a zero have decided 1
  let step = 0
  let zeros = 0
  let ones = 0
  let tread = tclk0 - 0.1n + 1.5*per + per/32
  let tstop = tclk0 + 26.5*per
  stop when time > $&tread
  tran $&mode_step $&tstop
  while step < 25
    let qv = v(q)[length(v(q)) - 1]
    if qv > 0.7*vdd_cs
      let ones = ones + 1
    else
      let ones = 0
    end
    if qv < 0.3*vdd_cs
      let zeros = zeros + 1
    end
    let step = step + 1
    delete all
    if zeros > 0 & ones >= 3
      break
    end
    * a 4 Mb/s staircase above the bottom whose first level does not decide 0 is run again
    if pass = 1 & zeros = 0 & $first_slow > $bottom
      break
    end
    if step < 25
      let tread = tread + per
      stop when time > $&tread
      resume
    end
  end

  if pass = 1 & zeros = 0 & $first_slow > $bottom
    * six levels lower, or from the bottom
    let first_slow_v = $first_slow - 6*lsb_cs
    if first_slow_v < $bottom
      let first_slow_v = $bottom
    end
    echo "4 Mb/s staircase from $first_slow V decided no 0 first: run again six levels lower"
    set first_slow = "$&first_slow_v"
  else
    if step = 25
      resume
    end
    let vin = v(stim_p) - v(stim_n)
    if pass = 0
      wrdata offset_fast.txt v(clk) v(q) vin
      * the 4 Mb/s staircase starts six levels below the first of the three ones
      if zeros > 0 & ones >= 3 & step > 9
        let first_slow_v = bottom_cs + (step - 9)*lsb_cs
        set first_slow = "$&first_slow_v"
      end
    else
      wrdata offset_slow.txt v(clk) v(q) vin
    end
    let pass = pass + 1
  end
end
.endc

.end
