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

Worst value over every corner, crossing and mismatch sample that each row asks for, from
``signoff run signoff/volley_rx.toml`` in the CI run of a clean clone (commit 2a5cef4, ``bash .ci/run`` in a fresh clone). S1 and S2 are
the drawn integrator, extracted by Magic with its wiring capacitance (capacitance only); the
other blocks are schematic netlists with estimated wire loads. signoff words every status "on
the schematic" in this configuration, because part of the chain is schematic. No figure comes
from the model, which is not built yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - two-stage gain at the end of integration, 32 Mb/s
     - at least 24 dB
     - 28.202 dB
     - slow temp=-20 vdd=1.08
     - met on the schematic
   * - two-stage gain at the end of integration, 4 Mb/s
     - at least 30 dB
     - 32.079 dB
     - slow temp=85 vdd=1.08
     - met on the schematic
   * - second-stage output common mode at the end of integration, 32 Mb/s
     - at least 0.45 V
     - 0.73621 V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - second-stage output common mode at the end of integration, 4 Mb/s
     - at least 0.45 V
     - 0.69403 V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - input-referred offset, untrimmed, fixed-seed mismatch samples
     - at most 2.5 mV
     - 2.4889 mV
     - fast, sigma of 30 samples
     - met on the schematic
   * - input-referred noise at 32 Mb/s, a .noise estimate weighted by the integration window
     - at most 250 uV rms
     - 214.19 uV rms
     - slow temp=85
     - met on the schematic
   * - enable to first correct decision at 32 Mb/s, bias starting from zero current
     - at most 1000 ns
     - 179.69 ns
     - slow
     - met on the schematic
   * - enable to first correct decision at 4 Mb/s, bias starting from zero current
     - at most 1000 ns
     - 624.5 ns
     - tt
     - met on the schematic
   * - supply current at 32 Mb/s
     - at most 300 uA
     - 39.589 uA
     - tt
     - met on the schematic
   * - supply current at 4 Mb/s
     - at most 60 uA
     - 10.853 uA
     - tt
     - met on the schematic
   * - powered-down supply current with the bias divider on
     - at most 1 uA
     - 0.57175 uA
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
     - 0.76314
     - fast temp=85 vdd=1.32
     - met on the schematic
   * - beta-multiplier start-up from zero current, after EN and after a supply ramp
     - at most 500 ns
     - 114.22 ns
     - slow
     - met on the schematic
   * - two-stage gain of the model against the transistors at the same corner, worst mode
     - at most 1.5 dB
     - 
     - 
     - not measured
   * - model error rate at 6 mV peak differential, 32 Mb/s, 2.5 mV fixed offset and the estimated noise, at least 3 million bits
     - at most 1e-06
     - 
     - 
     - not measured (stretch)
   * - self-checking bench of the control logic around the model
     - at most 0
     - 
     - 
     - not measured
   * - reset test in Icarus, outputs after reset that are unknown
     - at most 0
     - 
     - 
     - not measured
   * - routing and DRC violations of the control logic after the stock OpenROAD flow
     - at most 0
     - 
     - 
     - not measured
   * - worst setup and hold slack at the slow corner with a 5 % derate
     - at least 0 ns
     - 
     - 
     - not measured
   * - worst setup and hold slack at the fast corner with a 5 % derate
     - at least 0 ns
     - 
     - 
     - not measured
   * - cascode drain-source voltage at the end of the window, worst stage and mode
     - at least 0.25 V
     - 0.26222 V
     - fast temp=85 vdd=1.08
     - met on the schematic
   * - cross-pair tail voltage at the end of the window, worst stage and mode
     - at least 0.1 V
     - 0.11606 V
     - slow temp=-20 vdd=1.08
     - met on the schematic
   * - lower -3 dB frequency of the input coupling from a 50 ohm source
     - at most 10 kHz
     - 7.5346 kHz
     - fast temp=-20
     - met on the schematic

The offset row is the sigma over 30 samples of the larger of the two modes' offsets in each
sample. Each mode alone gives 1.94, 1.94 and 2.01 mV at 32 Mb/s and 2.06, 1.99 and 2.07 mV at 4 Mb/s at tt, slow and fast. The extracted integrator adds a systematic offset of
about 0.2 mV at the input at 32 Mb/s from its wiring: at tt the gain bench reads S2's
differential output as +37.9 mV and -19.0 mV for bits of +0.5 mV and -0.5 mV.

Crossings
---------

``make crossings`` ran each block's shortest bench at 1.08 V and both temperature ends, with ss
transistors against wcs and bcs passives (slow, ss_bcs) and ff transistors against bcs and wcs
passives (fast, ff_wcs), on the extracted integrator (``make crossings JOBS=8`` on the design of
commit 976acd4, 6 min 50 s on 8 cores). Every row was met. The thinnest are the cross tail at
ss_bcs, -20 C (0.102 V against 0.1 V), the cascode headroom at the fast corner, 85 C (0.262 V
against 0.25 V) and the 4 Mb/s gain at the slow corner, 85 C (32.08 dB against 30 dB).

.. list-table::
   :header-rows: 1

   * - Row
     - slow, -20 C
     - slow, 85 C
     - fast, -20 C
     - fast, 85 C
     - ss_bcs, -20 C
     - ss_bcs, 85 C
     - ff_wcs, -20 C
     - ff_wcs, 85 C
   * - gain 32 Mb/s (dB)
     - 28.2
     - 28.46
     - 38
     - 36.92
     - 33.8
     - 33.62
     - 32.86
     - 32.18
   * - gain 4 Mb/s (dB)
     - 32.32
     - 32.08
     - 42.35
     - 42.8
     - 38.35
     - 38.35
     - 36.51
     - 37.51
   * - S2 common mode 32 Mb/s (V)
     - 0.9783
     - 0.8799
     - 0.8782
     - 0.7362
     - 0.9184
     - 0.7876
     - 0.9494
     - 0.842
   * - S2 common mode 4 Mb/s (V)
     - 0.9445
     - 0.8566
     - 0.836
     - 0.694
     - 0.88
     - 0.7607
     - 0.9134
     - 0.8047
   * - cascode Vds (V)
     - 0.5238
     - 0.4633
     - 0.3657
     - 0.2622
     - 0.4683
     - 0.38
     - 0.4314
     - 0.3646
   * - cross tail (V)
     - 0.1161
     - 0.1632
     - 0.2213
     - 0.2495
     - 0.1021
     - 0.1421
     - 0.2361
     - 0.2717
   * - gm34/gm56
     - 0.5316
     - 0.617
     - 0.6353
     - 0.7173
     - 0.5676
     - 0.6546
     - 0.5981
     - 0.6635
   * - start-up (ns)
     - 114.2
     - 113.4
     - 99.5
     - 95.5
     - 104.6
     - 102.4
     - 109.5
     - 105.5
   * - input corner (kHz)
     - 5.16
     - 5.058
     - 7.539
     - 7.391
     - 7.548
     - 7.4
     - 5.156
     - 5.054
   * - chain errors, 32 Mb/s
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The window bench ran at the same crossings. Integration starts within 0.29 ns of INT1, and the
precharge is released 0.07 ns to 0.13 ns before INT1 rises at every crossing. S1's output and
S2's input common mode move less than 3 mV during the S2 window. The sampler's reset lifts S2's
outputs 80 mV to 117 mV above VDD at the start of its window, and its kickback lowers S2's common
mode by 67 mV to 87 mV after each decision.

Mismatch of the loop gain
-------------------------

``make mismatch`` ran the loop bench over 30 fixed-seed mismatch samples at the slow corner
(1.08 V, -20 C) and at the fast corner (1.32 V, 85 C) on the extracted integrator (design of
commit 976acd4). The largest gm34/gm56 was 0.774 at the slow corner and 1.006 at the fast
corner, where 25 of 30 samples exceeded 0.9; without mismatch the figure there is 0.763. The
loop gain that sets the gain, gm3/(gc + gds1 + gds3), is about 0.8 of this ratio (see the gain
budget of the design review), so the worst sample stays below 1. The plan's bound of 0.9 with
mismatch is not met, and the item is listed in signoff/pending.

Layout
------

The integrator is drawn by ``layout/rx_integrator.tcl`` with the kit's Magic device generators.
From the bottom up: the tail mirrors with dummies, the input pair in common centroid (P N N P P
N N P) with dummies, the cross pair interdigitated on the same 2 um grid, the cascodes in two
stacked rows, the PMOS precharge and steering devices in an n-well ring, and CS, CF, CF, CS in
one symmetric row. The cell is 4895 um2. Extraction puts 22.3 fF and 22.8 fF of wiring on the
cascode sources PP and PN, 13.2 fF on each output and 203 fF on all nets together.

.. list-table::
   :header-rows: 1

   * - Check (signoff/rx_integrator.toml)
     - Result
   * - DRC, the kit's KLayout deck
     - 0 errors
   * - LVS, Magic and netgen
     - match, 31 devices and 13 ports
   * - stage_fast, one-stage gain at 32 Mb/s, at least 10 dB
     - 11.50 dB at the slow corner, 1.08 V, -20 C, the least of 12 values up to 18.37 dB (CI run of commit 2a5cef4)
   * - planted fault cross_drain_on_pn (M4F's drain on PN)
     - caught by LVS

The 10 dB limit is S1's share of the 24 dB two-stage row. S2 gains about 5 dB more than S1,
because it carries no coupling load and integrates 1.5 ns longer, and the coupling costs about
0.5 dB.

.. image:: rx_integrator_layout.png

The drawn integrator, from ``klayout -zz -r layout/plot.py -rd gds=build/layout/rx_integrator.gds
-rd png=doc/rx_integrator_layout.png``.

.. image:: gain_corners.png

Two-stage gain at every corner and crossing of the gain rows, from spec/values.csv of the CI run
(commit 2a5cef4, ``bash .ci/run`` in a fresh clone), drawn by ``python3 -m volleyrx plot gain``. The dotted lines are the limits at 32 Mb/s
(24 dB) and at 4 Mb/s (30 dB).

.. image:: waves_fast.png

S1 and S2 outputs over the last three periods of the gain bench at tt, 1.2 V, 27 C, 32 Mb/s, with
alternate bits of +0.5 mV and -0.5 mV, on the extracted integrator. The run is ``signoff sim
signoff/volley_rx.toml gain --corner tt --at vdd=1.2 --at temp=27`` on commit 2a5cef4, which gave
35.10 dB at 32 Mb/s and 39.40 dB at 4 Mb/s, and the plot is made by ``python3 -m volleyrx plot waves`` from its waves_fast.txt.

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
and ``make noise`` the noise estimates of both windows, each labelled an estimate. ``make check`` builds the netlists
and stimuli, runs the tests of the measurement package, and runs ``signoff run`` on every
configuration in signoff/. ``make layout`` draws the integrator into build/layout, and ``make extract`` extracts it
through ``signoff extract`` and runs its one-stage gain and the chain's gain and common mode at
tt on it. ``make window``, ``make crossings`` and ``make mismatch`` run the records above,
outside CI. ``make model`` is not built yet and fails.
