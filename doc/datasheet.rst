volley-rx receiver front end
============================

volley-rx turns a millivolt-level differential signal from a human body communication channel into
NRZ decisions at 32 Mb/s or 4 Mb/s. It is built from IHP SG13G2 sg13_lv devices and runs from
1.08 V to 1.32 V and from -20 C to 85 C.

The input is AC-coupled onto the gates of the first of two discrete-time integrating stages. Each
stage precharges its outputs to VDD through clock-gated PMOS devices, then discharges them
through a cascoded NMOS input pair for one integration window. A cross-coupled NMOS pair at the
cascode sources adds positive feedback, which raises the stage's effective transconductance
without more current. The first stage (S1) integrates bit k while the clock is high, the second
stage (S2) integrates S1's held output while the clock is low, and a StrongARM sampler with an
SR latch resolves S2's output at the next clock rise. The kit flop sg13g2_dfrbp_1 captures the
decision at the following clock fall.

::

   RXP --||--+--> S1 --||--+--> S2 --> StrongARM + SR --> dfrbp_1 --> DOUT
   RXN --||--+    |   CC2  |    |      (SCLK)               (FCLK)
        CC1  RS   |  reset to VCM2
   rx_input_bias  |        rx_couple
   VCM1 VCM2 VCAS taps, always on
   CLK EN MODE --> rx_clkgen --> PRE1_N INT1 PRE2_N INT2 SCLK FCLK FAST SLOW
   EN ----------> rx_bias -----> VBN

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 V to 1.32 V
   * - RXP, RXN
     - input
     - differential input, AC-coupled on chip
   * - CLK
     - input
     - bit clock, 32 MHz or 4 MHz, 50 % duty
   * - EN
     - input
     - high enables; low powers down all but the input bias divider
   * - MODE
     - input
     - high selects 32 Mb/s, low 4 Mb/s; static while EN is high
   * - DOUT
     - output
     - decision, 0 while EN is low

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Contents
   * - rx_input_bias
     - xschem/rx_input_bias.sch
     - CC1 of 5 pF from each pad, RS of 4.8 Mohm to VCM1 (24 us), and an rppd chain of
       3.27 Mohm to a diode-connected foot at the input devices' density, tapped for VCAS
       (k = 0.705), VCM2 (k = 0.53) and VCM1 (k = 0.25); each tap is G + k (VDD - G). Always on.
   * - rx_integrator
     - xschem/rx_integrator.sch
     - One stage, used as S1 and S2, drawn in Magic (layout/rx_integrator.tcl). Input pair of
       20 um by 1 um; cascodes of 0.65 um by 2.5 um with a three-finger fast-mode device; cross
       pair of 2.5 um by 1 um with a three-finger fast-mode device on its own tail; tails of
       2 um by 2 um units of 0.5 uA mirrored from VBN (1.5 uA input and 0.5 uA cross in slow
       mode, four times that in fast mode), never switched; PMOS switches steer each cascode
       drain to the output while INT is high and to VDD otherwise; CF of 150 fF and, in slow
       mode, CS of 246 fF a side.
   * - rx_couple
     - xschem/rx_couple.sch
     - CC2 of 2 pF from each S1 output to an S2 input, reset to VCM2 by a PMOS during S1's
       precharge.
   * - rx_sampler
     - xschem/rx_sampler.sch
     - StrongARM latch with 2 um2 input devices, buffered into a NAND SR latch that EN low
       sets.
   * - rx_clkgen
     - xschem/rx_clkgen.sch
     - Input NAND with EN, an rppd and cap_cmim delay line for CLKD (t_d about 1.5 ns), and the
       phase gates.
   * - rx_bias
     - xschem/rx_bias.sch
     - Weak-inversion beta multiplier (K = 8, 76 kohm rppd) with an EN-gated start-up latch and
       power-down clamps; 2.0 uA into a VBN diode of four 2 um by 2 um units at tt, PTAT.
   * - volley_rx
     - spice/volley_rx.spice
     - Top level, with the kit flop at transistor level.

Timing
------

The phases are PRE1_N = EN and not (CLK and not CLKD), INT1 = EN and CLK and CLKD,
PRE2_N = EN and not (CLK and CLKD), INT2 = EN and not CLK, SCLK = EN and CLK and
FCLK = not (EN and CLK). INT1_N and INT2_N are the inverses of INT1 and INT2 and lead them by a
gate delay, so each stage's output switch opens before its VDD switch closes. While EN is low,
INT1, INT2, INT1_N and INT2_N are all high, so both steering switches are open. FAST follows MODE
and SLOW is its complement.

.. list-table::
   :header-rows: 1

   * - Interval
     - S1
     - S2
     - Sampler and flop
   * - CLK rise to CLKD rise
     - precharges; S2 inputs reset to VCM2
     - holds
     - sampler evaluates S2
   * - CLKD rise to CLK fall
     - integrates bit k
     - precharges
     - SR latch holds
   * - CLK fall to CLK rise
     - holds
     - integrates
     - sampler resets; flop captures at the fall

Bit k appears on DOUT at the second clock fall after its S1 window, 1.5 periods after the window
starts. The benches read it at the clock rise after that. Input transitions are placed a
quarter period before a clock rise, in S1's hold.

With EN low the bias is clamped to zero current, VBN is at VSS, every precharge device is on, the
sampler is in reset, FCLK is high and DOUT is held at 0. The divider chain stays on, so the taps
and the input coupling are settled when EN rises.

Results
-------

Worst value over every corner, crossing and mismatch sample that the row asks for, from the CI run of the first cut (signoff run signoff/volley_rx.toml in a clean clone, signoff 1.6c). Every measured figure comes from the schematic netlists with estimated wire loads; none comes from the model or from an extracted layout. Rows not met and rows whose part is not built yet are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - two-stage gain at the end of integration, 32 Mb/s
     - at least 24 dB
     - 24.952 dB
     - slow temp=-20 vdd=1.08
     - met on the schematic
   * - two-stage gain at the end of integration, 4 Mb/s
     - at least 30 dB
     - 27.473 dB
     - slow temp=-20 vdd=1.08
     - missed on the schematic
   * - second-stage output common mode at the end of integration, 32 Mb/s
     - at least 0.45 V
     - 0.81212 V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - second-stage output common mode at the end of integration, 4 Mb/s
     - at least 0.45 V
     - 0.7573 V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - input-referred offset, untrimmed, fixed-seed mismatch samples
     - at most 2.5 mV
     - 2.4394 mV
     - slow, sigma of 30 samples
     - met on the schematic
   * - input-referred noise at 32 Mb/s, a .noise estimate weighted by the integration window
     - at most 250 uV rms
     - 164.98 uV rms
     - fast temp=85
     - met on the schematic
   * - enable to first correct decision at 32 Mb/s, bias starting from zero current
     - at most 1000 ns
     - 164.06 ns
     - slow
     - met on the schematic
   * - enable to first correct decision at 4 Mb/s, bias starting from zero current
     - at most 1000 ns
     - 624.5 ns
     - tt
     - met on the schematic
   * - supply current at 32 Mb/s
     - at most 300 uA
     - 30.413 uA
     - tt
     - met on the schematic
   * - supply current at 4 Mb/s
     - at most 60 uA
     - 8.9045 uA
     - tt
     - met on the schematic
   * - powered-down supply current with the bias divider on
     - at most 1 uA
     - 0.53562 uA
     - fast temp=85 vdd=1.32
     - met on the schematic
   * - whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, errors including missing decisions
     - at most 0
     - 0
     - tt
     - met on the schematic
   * - whole chain, 127-bit PRBS7 at 10 mV peak differential, 32 Mb/s, every corner
     - at most 0
     - 0
     - tt
     - met on the schematic
   * - whole chain, 32-bit pattern at 10 mV peak differential, 4 Mb/s, every corner
     - at most 0
     - 0
     - tt
     - met on the schematic
   * - stability of the cross-coupled loop, gm34/gm56 at mid-window, worst stage and mode
     - at most 0.9
     - 0.53458
     - fast temp=85 vdd=1.32
     - met on the schematic
   * - beta-multiplier start-up from zero current, after EN and after a supply ramp
     - at most 500 ns
     - 114.22 ns
     - slow
     - met on the schematic
   * - two-stage gain of the model against the transistors at the same corner, worst mode
     - at most 1.5 dB
     - not measured
     - 
     - not measured
   * - model error rate at 6 mV peak differential, 32 Mb/s, 2.5 mV fixed offset and the estimated noise, at least 3 million bits
     - at most 1e-06
     - not measured
     - 
     - not measured (stretch)
   * - self-checking bench of the control logic around the model
     - at most 0
     - not measured
     - 
     - not measured
   * - reset test in Icarus, outputs after reset that are unknown
     - at most 0
     - not measured
     - 
     - not measured
   * - routing and DRC violations of the control logic after the stock OpenROAD flow
     - at most 0
     - not measured
     - 
     - not measured
   * - worst setup and hold slack at the slow corner with a 5 % derate
     - at least 0 ns
     - not measured
     - 
     - not measured
   * - worst setup and hold slack at the fast corner with a 5 % derate
     - at least 0 ns
     - not measured
     - 
     - not measured
   * - cascode drain-source voltage at the end of the window, worst stage and mode
     - at least 0.25 V
     - 0.27519 V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - cross-pair tail voltage at the end of the window, worst stage and mode
     - at least 0.1 V
     - 0.11228 V
     - slow temp=-20 vdd=1.08
     - met on the schematic
   * - lower -3 dB frequency of the input coupling from a 50 ohm source
     - at most 10 kHz
     - 7.552 kHz
     - fast temp=-20
     - met on the schematic

Figures marked schematic come from the xschem netlists with estimated wire loads, simulated by
``signoff`` with the kit's models. No block is drawn yet, so no figure comes from an extracted
layout, and no figure comes from the model. The noise figure is an estimate: .noise on S1 held
at mid-window, weighted by the integration window (|sin(pi f T)/(pi f T)|^2 with T = 14.1 ns),
from 1 kHz to 10 GHz.

.. image:: waves_fast.png

S1 and S2 outputs over the last three periods of the gain bench at tt, 1.2 V, 27 C, 32 Mb/s, with
alternate bits of +0.5 mV and -0.5 mV, from the schematic. The run is
``signoff sim signoff/volley_rx.toml gain --corner tt --at vdd=1.2 --at temp=27``, and the plot is
made by ``python3 -m volleyrx plot waves`` from its waves_fast.txt. It gave 31.4 dB at 32 Mb/s and
34.2 dB at 4 Mb/s.

.. image:: gain_corners.png

Two-stage gain at every corner and crossing of the gain rows, from the CI run of the first cut
(spec/values.csv of ``signoff run signoff/volley_rx.toml``, schematic), drawn by
``python3 -m volleyrx plot gain``. The dotted lines are the limits at 32 Mb/s (24 dB) and at
4 Mb/s (30 dB). The slow corner at 1.08 V misses the 4 Mb/s limit.

Benches
-------

Every bench is a plain ngspice deck in bench/, named after it. Each starts with EN low, where
every node is defined, and raises EN after 5 ns unless it measures something else. The inputs
are fed through 50 ohm per side with 200 fF of pad capacitance, and every pattern rests at zero
until its first bit, because the coupling capacitors take the operating point's input as zero.
DOUT drives a kit inverter (sg13g2_inv_1) over 20 fF in the chain, wake and gain benches. Every
run sets ngspice's rshunt to 1e12 ohm as a convergence aid for the operating point with EN low.
The chain benches simulate the extracted integrator as S1 and S2 and the other blocks as
schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - gain
     - fast_db, slow_db, cm_fast_v, cm_slow_v
     - Alternate bits of +0.5 mV and -0.5 mV; the difference of the S2 differential outputs at
       the fall of INT2 that ends each of two S2 windows, over 1 mV. Common mode at the end of
       the S2 window.
   * - stage (rx_integrator configuration)
     - fast_db, cm_v
     - S1 alone in the chain at 32 Mb/s: the difference of S1's differential outputs at the
       fall of INT1 for a + and a - bit, over 1 mV.
   * - window (make window)
     - start_ns, overlap_ns, hold_mv, s2_input_mv, lift_mv, kick_mv
     - With a held input at 32 Mb/s: the start of S1's integration against INT1 (a line through
       20 % and 60 % of its droop), the precharge release against INT1, the move of S1's
       output and S2's input common mode during the S2 window, S2's output above VDD after the
       sampler's reset, and the drop of S2's common mode after the decision. No row.
   * - levels
     - cascode_v, tail_v, s2_cm_v
     - At the end of each window: the lower cascode drain-source voltage, the lower cross-pair
       tail, and the S2 input common mode, over both stages and modes.
   * - loop
     - gain
     - gm of the cross devices over gm of the cascodes on each cascode source, at mid-window,
       the largest over both stages, both sides and both modes. A command bench, because the
       extracted integrator numbers its devices: volleyrx finds every finger by its connections
       in the netlist of the run and writes the probes.
   * - offset
     - fast_mv, slow_mv, input_mv
     - A staircase from -9 mV to +9 mV in 0.75 mV steps, one step a bit, in both modes with the
       same mismatch draw; the midpoint of the two levels at which the decisions change, and
       the one of larger magnitude as input_mv. 99 when the decisions do not change once.
   * - noise
     - input_uv, slow_uv
     - .noise on S1 held at mid-window, weighted by the S1 window of each mode (14.1 ns and
       123.5 ns); both are estimates, and only input_uv (32 Mb/s) has a row.
   * - wake
     - fast_ns, slow_ns
     - EN rises in the S1 precharge, in the S1 window and with the clock low, the bias starting
       from zero; the time from EN to the capturing edge of the first decision of an error-free
       run that lasts to the end of at least 32 decisions, on a pattern that starts with ones.
       The worst of the three. 1e9 when no such run exists.
   * - supply
     - fast_ua, slow_ua
     - Mean supply current over 16 periods with alternating 10 mV bits.
   * - sleep
     - current_ua
     - EN low, clock running, mean over ten periods; 999 if the divider taps were not settled
       at time zero.
   * - chain_fast, chain_slow
     - errors
     - 127-bit PRBS7 at 32 Mb/s, or a 32-bit pattern at 4 Mb/s, at 10 mV peak differential;
       every pattern bit whose decision is wrong or missing counts.
   * - startup
     - settle_ns
     - Bias supply current after EN, and after a supply ramp with EN high; time to stay within
       5 % of the final current, the worse of both; 1e6 if the final current is under 30 % of
       the design value.
   * - hpf
     - corner_khz
     - .ac of rx_input_bias loaded by S1, from 50 ohm per side; the lower -3 dB frequency.

Usage
-----

``make typ MODE=fast`` runs the 127-bit chain at typical and prints its decisions and errors;
``MODE=slow`` runs the 32-bit pattern at 4 Mb/s. ``make corners`` runs the same at every corner,
and ``make noise`` the noise estimate in the mode's window. ``make check`` builds the netlists
and stimuli, runs the tests of the measurement package, and runs ``signoff run`` on every
configuration in signoff/. ``make extract`` and ``make model`` are not built yet and fail.
