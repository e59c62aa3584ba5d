Design failures
===============

Each entry records a failure met while the first cut of the chain was brought up, its cause and
the fix. Every figure comes from the schematic netlists. Runs are ``signoff sim`` runs of the
project's benches unless an entry names a block run, which is a plain ngspice deck of one block's
netlist with ideal bias and control sources, kept outside the project.

Operating point lost with the macro enabled
-------------------------------------------
The first gain runs started with EN high. The integrator outputs are dynamic nodes: with the
precharge off and the tails off they are held only by leakage, so the operating point failed and
ngspice fell back to its transient operating point. The input gates then started 0.36 V below
VCM1, and the gain came out near 0 dB. Every bench now starts with EN low, where every
precharge device is on and the bias is clamped, and raises EN after 5 ns. The sleep bench checks
that the divider taps are settled at time zero.

Tail mirrors of unequal finger width
------------------------------------
In a block run of the integrator at tt, with single-finger mirrors the fast input tail (12 um)
carried 10.2 uA instead of 6 uA, and the
fast cross tail 0.45 uA/um against 0.37 uA/um in the 1 um base device. The sg13_lv threshold
depends on the finger width in weak and moderate inversion. Every tail mirror and the bias diode
are now made of 1 um fingers, so the mirror ratios are finger counts. The fast cascode and cross
devices are likewise fingers of their base devices, which keeps the loop gain equal in both
modes (0.449 fast, 0.440 slow at tt).

Slow-mode droop below the fast one
----------------------------------
Once the tail currents were right, S1 alone drooped 0.167 V in fast mode and 0.180 V in slow
mode (block runs at tt), and the chain's slow gain was 25.5 dB. The parasitic capacitance of the output node is
larger than the plan's estimate (about 80 fF), so CS = 1.19 CF overshot. CF was cut to
12.1 um by 12.1 um and CS sized from the measured slow current (15.4 um square), which gives
0.233 V and 0.229 V in the two modes for a stage alone.

Incomplete S1 precharge in slow mode
------------------------------------
In the chain (gain bench, tt), S1 drooped 0.27 V in slow mode against 0.216 V for the same stage
alone with its coupling load (block run), and the slow-mode gain was only 1.6 dB above the fast one. With CS switched in,
the 2 um precharge devices could not restore S1's outputs within the 1.5 ns precharge, so each
window started from a residue of the previous bit. The precharge devices are now 6 um wide, and
the chain's slow-mode gain at tt, 1.2 V, 27 C rose from 32.4 dB to 33.7 dB (gain bench).

Cross-pair tail at the slow corner
----------------------------------
With VCAS at k = 0.69 the cross-pair tail fell to 78 mV at the slow corner, 1.08 V, -20 C,
against the 0.1 V row, while the cascode kept 0.33 V at the fast corner, 1.08 V, 85 C. VCAS
moved to k = 0.75, which gives 0.112 V and 0.275 V there (levels bench).

Timestep too small at the input pad
-----------------------------------
The levels bench at the fast corner, 1.08 V, 85 C, and one offset sample stopped with a timestep
too small at node rxp. The pad node was only the 50 ohm source against the 5 pF CC1 with its
55 mohm series resistance. Every bench now has 200 fF of pad and wiring capacitance at each
input. The offset staircase was first a behavioural source built on floor(), whose kinks ngspice
does not see as breakpoints; one of 90 samples in a CI run still stopped at rxp (tt, sample 3),
so the staircase is now a PWL source whose corners are breakpoints.

Offset beyond the staircase
---------------------------
At the slow corner one mismatch sample decided 1 for every level of a staircase of -6 to +6 mV at
32 Mb/s, and the sample gave the failing value. The first staircase also began 250 ns after EN,
before the chain had settled at the slow corner. The staircase now spans -9 to +9 mV in 0.75 mV
steps and begins 406 ns after EN.

Stimulus level stored on the coupling capacitors
------------------------------------------------
The first chain runs at 4 Mb/s made four errors in the first 16 bits, and the first staircase of
the offset bench decided 1 at -5 mV. Both stimuli sat at the level of their first bit at time zero,
so the operating point charged CC1 to it and the gates saw every later level shifted by it for
the 24 us time constant of RS and CC1. The stimuli now rest at zero until the edge into their
first bit.

Device probes lost after reset
------------------------------
In the loop bench the slow-mode ratios came back as single values. ngspice's ``reset`` after
``alterparam`` drops the saved device quantities, and an unsaved ``@n...[gm]`` reads as the
last operating value. The saves are now given again before each transient.

Timestep too small with a selected stimulus
-------------------------------------------
The wake bench first chose between its two patterns with behavioural sources, and the 4 Mb/s run
stopped with a timestep of 2.5e-21 s at node rxp. The patterns are now selected by their series
resistors (50 ohm for the mode that runs, 1 Tohm for the other).

Start-up fault not caught by the start-up row
---------------------------------------------
With the start-up circuit removed from rx_bias, the core still leaves the zero-current state,
because at low current a weak-inversion beta multiplier with K = 8 has a loop gain of about 8 and
the mirror leakage is enough to start it. The start-up bench (``signoff sim`` on a patched copy)
then reports 93 ns at tt, 427 ns at
the slow corner and 47 ns at the fast corner, all inside the 500 ns row, and wake at 32 Mb/s
stays at 758 ns at the slow corner. The fault is caught by the 4 Mb/s wake row at the slow corner
(1188 ns against 1000 ns). The design was not changed to make the other rows catch it. The two
fault entries that are not caught are listed in signoff/pending.

Leakage of the beta multiplier's large device
---------------------------------------------
In block runs of rx_bias, the 64 um NMOS of the beta multiplier leaked about 280 nA at ff, 85 C
with EN low. An EN switch
in series with it stacks it when off. At ff and 85 C a long sg13_lv NMOS also leaks more per um
than a short one (12 nA/um at L = 1 um against 1.9 nA/um at 0.13 um), so the devices that are
off in power-down use short channels.

Sampler offset from its latch load
----------------------------------
In block runs of rx_sampler, with the StrongARM outputs driving the NAND latch directly, the gate
load depended on the stored state and the sampler's offset exceeded 2 mV. Small inverters now buffer each StrongARM output.

Gain at 4 Mb/s below its row at the slow corner
-----------------------------------------------
The first cut gave 27.47 dB at 4 Mb/s at the slow corner, 1.08 V, -20 C against the 30 dB row
(CI run of the first cut). Probing S1 there showed a side current of 0.61 times its tt value,
an integration that started 2.5 to 3.1 ns late in fast mode, and a droop of 0.10 V against
0.34 V at the fast corner, 1.08 V, 85 C, where the cascode headroom was already at its row.
Each attempt below was judged by the gain at the slow corner and the cascode headroom at the
fast corner (block runs of the chain's netlists at those two crossings, schematic).

1. Tails steered at the cascode drains instead of switched (design review case 14), gain read
   at the fall of INT2: 28.26 dB at 4 Mb/s and 26.95 dB at 32 Mb/s at the slow corner. The
   late start was gone, but the droop spread was unchanged.
2. Tail units of 2 um by 2 um, input and cross tails of 12 and 4 units (s3 = 0.25), cross
   devices twice as wide, CC2 of 1 pF, CF and CS cut to 0.83 of their area and VCAS at
   k = 0.72: 30.03 dB and 28.31 dB, cascode headroom 0.272 V at the fast corner.
3. A variant with 20 and 8 tail units (s3 = 0.29) and 1.75 times the capacitance raised the
   loop gain to 0.87 and left 0.082 V of cross tail at the slow corner, so it was dropped.
4. Cascodes 2.5 um long, CF of 150 fF, CS of 261 fF and VCAS at k = 0.705: 32.69 dB and
   30.89 dB at the slow corner, 0.260 V of cascode headroom at the fast corner and a loop gain
   of 0.75 on the schematic (gain, levels and loop benches, ``signoff sim`` at every corner and
   crossing). A 3 um cascode gave 0.6 dB more at 4 Mb/s with a loop gain of 0.81 and was not
   taken.
5. With the integrator drawn and extracted, the 4 Mb/s gain fell to 29.78 dB at the slow corner,
   1.08 V, 85 C (31.33 dB at -20 C), below the row. The extracted wiring adds 22 fF on each
   cascode source and 13 fF on each output. CC2 of 2 pF (the S2 input is about 0.2 pF) and CS
   of 246 fF gave 32.08 dB at 85 C and 32.32 dB at -20 C on the extracted integrator, with
   0.262 V of cascode headroom at the fast corner and a loop gain of 0.76.

Sampler reset moved into S2's precharge
---------------------------------------
The sampler resets at the clock fall, when S2's precharge has just ended, and the channel charge
of its input devices lifts S2's outputs 0.135 V above VDD at tt (window bench). An attempt to
reset it at the rise of CLKD instead, inside S2's precharge, cut the lift to 22 mV. It first
delayed PRE1_N through the extra load on pre1, so integration started 0.33 ns after INT1, and
with a buffer chain the start came back to 0.05 ns. The change was then dropped, because without
the lift S2's cascode headroom at the fast corner, 1.08 V, 85 C fell to 0.16 V at 32 Mb/s
against the 0.25 V row (levels bench). The lift only raises S2's common mode, and the chain
rows show no decision lost to it.

SR latch resting half way while disabled
----------------------------------------
With the new clock generator the operating point found the sampler's NAND latch at its
metastable point while EN was low, and the powered-down current at the fast corner, 1.32 V,
85 C was 47 uA (sleep bench). The QN gate now takes EN as a third input, so the latch is set
while the macro is off.

Leakage through the steering switches
-------------------------------------
With the tails no longer switched, the VDD steering switches held the cascode drains at VDD
while EN was low, and every tail mirror leaked at Vgs = 0. The powered-down current at the fast
corner, 1.32 V, 85 C rose to 0.94 uA, of which the two stages drew 0.41 uA (block run with one
supply a block). INT is now held high while EN is low, which opens both steering switches, and
the figure is 0.58 uA.

Extracted devices named the other way round
-------------------------------------------
The loop bench finds the cross devices and cascodes of the extracted integrator by their
connections. Magic names the drain and source of a finger either way round, and the first
version looked for the cascode source on the drain of a cross device only, so it found half of
the fingers. Both terminals are now tried, and each gm is taken by its magnitude.

Gate vias of the kit's device generator
---------------------------------------
At l = 0.13 um the generator's gate via puts Metal2 about 0.12 um from the source and drain
strips, with a pad under the minimum area, and KLayout's deck reported M2.b and M2.d. Every gate
is now drawn without the generator's via, with its own via1 0.35 um outside the device.

Minimum-area Metal2 and Metal3
------------------------------
Via stacks at the rings and tracks that were used at one point only broke M2.d and M3.d. The
stacks get 0.3 um by 0.5 um Metal2 pads, and every track is at least 0.8 um long.

Cascode-source wiring in the first layout
-----------------------------------------
The first layout had one cascode row 28 um wide, with PP beside PN on their tracks. Extraction
put about 30 fF on PP and on PN, 9.3 fF of it between them, which cut the one-stage gain at tt,
85 C, 1.08 V from 15.5 dB on the schematic to 13.4 dB, and the unequal neighbours gave about
4.7 mV of output offset. The cascodes now sit in two stacked rows whose columns share their
strips, the track order is mirror-symmetric with PP and PN apart, the input-pair sources and
dummy strips are routed to the gate side, and the tracks are 0.2 um wide. PP and PN carry
22.3 fF and 22.8 fF, and the one-stage gain at that point is 14.17 dB.

No operating point for two mismatch samples
-------------------------------------------
With the extracted integrator, offset samples 11 and 27 at the slow corner had no operating point
with EN low: gmin and source stepping failed and the transient operating point stopped with a
timestep too small at node rxp. The same samples passed with the schematic integrator, whose
fingers share one mismatch draw, and 1 Gohm from every inner node of the stage to VSS did not
help. Every run now sets ngspice's rshunt to 1e12 ohm, 1 pA at 1 V on each node, which is well
below the leakage of any node it touches, and both samples then have an operating point.

Input pair of 40 um for the offset
----------------------------------
At 32 Mb/s the input pair sets most of the offset (30 samples give 2.0 mV sigma in each mode
and 2.49 mV for the larger of the two at the fast corner). A 40 um by 1 um input pair was tried,
and on the extracted integrator the 4 Mb/s gain at the slow corner, 1.08 V, 85 C fell to
22.0 dB. The change was dropped and its cause was not pursued.

Timestep too small at the input pad
-----------------------------------
The kit's cap_cmim has 55 mohm in series, so CC1 has an inner node with a time constant of
0.27 ps. In the CI-style run of the integrator's final sizes, offset sample 28 at tt stopped at
1.75 us with a timestep too small at rxp in its 4 Mb/s transient, and the start-up fault runs of
the wake bench stopped the same way at the slow corner, which no longer counts as a catch. The
offset bench's 4 Mb/s transient now takes 1 ns steps, and the wake bench limits its steps to
0.25 ns at 32 Mb/s and 0.5 ns at 4 Mb/s; both failing runs then go through. A larger pad
capacitance (1 pF) and a second-order gear method did not help.

Model short of the transistors at the slow corner
-------------------------------------------------
The first fits took the bias start-up time constant TBIAS as the time to 63 % of the final
input-tail current. At the slow corner S1's input tail is at 50 % of its current 257 ns after
EN and at 99 % only after about 500 ns, so the model's stages had full current too early in some
windows and too little in others, and the model's gain came out 3.1 dB short of the gain bench at
the slow corner. TBIAS is now fitted so that the model reaches 99 % where the transistors do,
and the model is within 0.1 dB at every corner.

Power grid of the control logic
-------------------------------
At a core utilization of 30 % the stock flow stopped in the power grid step (PDN-0185), because
a core 44 um wide has no room for the platform's TopMetal1 straps. The flow now runs at 15 %
(a die of 98 um by 98 um for 51 cells).

Chain benches slowed by the gate netlist
----------------------------------------
With rx_ctrl as kit cells in every chain bench, the wake bench at the slow corner took 14 min
25 s for its six runs, 2.4 times the cost a time point of the chain with the kit flop alone,
and the offset bench, at 90 samples of about 130 s, would have grown in the same ratio. The
benches that read analog nodes now run the chain without its logic (design review case 20), and
the wake bench runs two EN phases a mode.

Timestep too small in the start-up fault run of the wake bench
---------------------------------------------------------------
With rx_ctrl in the macro, the first 32 Mb/s record of the wake bench under the start-up fault
stopped at 220.6 ns with a timestep too small at rxp at the slow corner (CI run of commit
fd4faa6), which voids the run. A run of that record alone went through with 0.1 ns maximum
steps (15607 time points), with trtol = 1 (17492) and with abstol = 1e-13 and vntol = 1e-7
(10357). The wake deck now sets the last two, a decade below ngspice's defaults, because the
bias leaves its zero-current state on picoampere currents. The three runs gave the same READY
time, but without the start-up the first right decision came at bit 5 with the tighter
tolerances and at bit 22 with the other two, so how long the bias takes to leave zero current
without its start-up depends on the solver's tolerances as much as on leakage.

Timestep too small in the levels bench
--------------------------------------
Once the levels bench ran on rx_front, its 32 Mb/s transient at the slow corner, 1.08 V, 85 C
stopped at 188.9 ns with a timestep too small at rxp (CI run of commit fd4faa6), the same
stiffness of the input MIM as in the entries above. The transient now takes steps of at most
0.25 ns, and that run gave 0.463 V of cascode headroom and 0.163 V of cross tail there
(``signoff sim signoff/volley_rx.toml levels --corner slow --at vdd=1.08 --at temp=85``).

Loop bench without its load cell
--------------------------------
When the loop bench moved to rx_front, its deck gained the kit inverter that loads Q, but the
bench's cell list still named the kit flop, so the inverter had no subcircuit and all 12 runs
failed (CI run of commit fd4faa6). The cell list now names sg13g2_inv_1.

Bias decoupling drawn smaller than its schematic
------------------------------------------------
Magic's cap_cmim generator limits w and l to 30 um by default, so the first layout of rx_bias
drew C1 at 30 um a side where the schematic has 33 um, without an error. The script now raises
the generator's wmax and lmax to 40 um. The kit's own device allows up to 8 pF, and DRC and LVS
pass with C1 at 33 um.

rppd without its EXTBlock layer
-------------------------------
Magic wrote R1 of rx_bias without EXTBlock (111/0), and the kit's deck flagged Rppd.d. The top
cell now carries the layer as a MASKHINTS_EXTBLOCK property over every segment, with 0.18 um of
enclosure.

Metal1 minimum area on narrow fingers
-------------------------------------
The 0.15 um and 0.3 um fingers of rx_bias's start-up and clamps have source and drain pads
below the Metal1 minimum area (M1.d), and on the long 0.15 um gates the full-width gate contact
came within 0.15 um of them (M1.b). Each narrow pad gets a Metal1 patch, and the long gates are
drawn with a shorter poly contact (polycov 40). The generator's Metal2 pads at the heads of the
rppd segments were also under the Metal2 minimum area (M2.d) and are grown outward.

Supply ring placed from the risers alone
----------------------------------------
The first ring of rx_bias was placed outside the outermost risers only. With the start-up fault
patched in, the capacitor risers went away, and the VSS and VDD stubs came within 0.05 um of
each other (M2.b). The ring now stands outside both the risers and the n-well, so the planted
fault changes the circuit and not the DRC result.

Loop record that read offset
----------------------------
The loop bench ran each mismatch sample at zero input, so the sample's own offset, amplified by
S1, drove S2 about 117 mV off balance at mid-window, and the larger of the two sides' ratios
was the starved side's, about 0.97 in every sample. The record now searches, in each mode, for
the input that balances S2 and judges the square root of the product of both sides, 0.73 to
0.78 at the fast corner. The input coupling blocks DC, so the bench steps that input together
with EN, after the operating point, and the 24 us of the coupling hold it through the run.

Sampler offset from its finger orientation
------------------------------------------
In the first layout of rx_sampler both input devices had their drains facing outward, so xp
sat between two tail strips and xn beside a dummy: 1.77 fF from the tail to xp against 0.69 fF
to xn, about 2.7 mV of offset at 0.75 V common mode. M9's drains now face the centre, and a
ramp of +-5 mV in 0.25 mV steps on the extracted cell switches between -0.25 mV and 0 mV at
both common modes.

Sampler bench stalled at the clock fall
---------------------------------------
With an ideal supply and an ideal clock source the sampler bench stopped at the clock fall at
the slow corner with a timestep too small at vdd#branch and then vclk#branch. The bench feeds
the supply through 0.1 ohm and the clock through 50 ohm.

Metal1 minimum area on the sampler's narrow strips
--------------------------------------------------
The generator's Metal1 on a 0.3 um strip is 0.063 um2, under the 0.09 um2 minimum (24 errors
of M1.d). The script widens Metal1 on the strips of narrow devices.

Sampler delay doubled by its wiring
-----------------------------------
The sampler's schematic resolved +-1 mV in at most 1.39 ns, but the drawn cell takes 3.16 ns at
the slow corner, 1.08 V, -20 C, because the layout adds about 8 fF to each latch node, 5.7 fF to
each buffer node and 10 fF to Q and QN, comparable with the devices' own capacitance. The
decision is still held well before rx_ctrl takes it at the clock fall, but not within t_d, which
a decision-feedback tap will need; the item is listed in signoff/pending.

Operating point of the wake bench with the drawn sampler
--------------------------------------------------------
With the extracted sampler and bias in the macro, the wake bench's operating point at the slow
corner failed through gmin stepping, source stepping and the transient operating point, at the
bench's tolerances (abstol 1e-13, vntol 1e-7) and at ngspice's defaults alike, while it
converged with the sampler on its schematic. More gmin and source steps, or a larger gmin, did
not help. An rshunt of 1e11 ohm in the wake deck, ten times the configuration's, converged at
every corner, and the wake rows at the slow corner then gave 765.7 ns and 875.1 ns. The chain
now simulates the sampler's schematic again (next note), and the deck is back at the
configuration's rshunt.

Offset row over its limit with the search and the drawn blocks
--------------------------------------------------------------
With the sampler and the bias reference extracted in the chain and the offset bench changed to
a binary search, the locked offset row read a worse-mode sigma of 2.52 mV at tt and 2.58 mV at
the fast corner over its 30 samples (sample logs of the clean-clone CI run of commit f001ca1),
against 2.5 mV and 2.489 mV before. The two changes were not run apart, so their shares are
not known. The row had 0.4 % of margin, and the chain went back to the staircase and to the
sampler and bias schematics, the configuration of the last passing CI run, until the offset is
repaired.

Offset search misled by the previous probe
------------------------------------------
A binary search of seven probes, each held for two bits with the decision of the first bit
read, gave a worse-mode sigma of 2.57 mV over the first 25 samples at tt with the sampler and
bias on their schematics (signoff sim of the offset bench), where the staircase of the last
passing CI run had given less. Many samples ended just beside a probe level (2.906 mV, 1.406 mV
and -2.906 mV each several times), as a search does when a decision near the trip point is
pushed by the previous probe. A run with 5.4 mV held for two bits between zero inputs, with the
edges where the search sets its probes, gave S1 46.2 mV and 50.7 mV at the end of the two
windows and 4.65 mV in the zero window that followed, so S1 keeps about 9 % of the previous
bit's input in its next window and about 1 % in the one after (schematic, tt). A search jumps
by up to 6 mV between probes, and 9 % of that moves the trip by up to 0.5 mV on one sample and
not on the next. The offset row keeps the staircase, whose step of one level leaves every sample
the same share of its previous bit, and the staircase now stops three bits after the decisions
have changed, which gave the same figures on six samples at the fast corner in 30 % less time.
The systematic trip point is taken by a search whose probes are held for three bits, with the
second bit read.

Start-up fault hidden by the wake deck's rshunt
-----------------------------------------------
With the sampler and bias extracted in the chain and the wake deck at an rshunt of 1e11 ohm,
which its operating point needs with the extracted sampler, the beta multiplier without its
start-up woke at 875.1 ns at the slow corner and 874.8 ns at the fast corner at 4 Mb/s, inside
the 1000 ns row, so no_startup_wake_slow was no longer caught there (signoff sim of the wake
bench on a patched copy of commit 061227a). A conductance of 10 pS from every node is enough
leakage to start a beta multiplier, so the rshunt stands in for the start-up that the fault
takes away. The chain keeps the sampler's schematic until its operating point converges without
it.

Offset repair of the integrator
-------------------------------
The locked offset row stood at 2.489 mV against 2.5 mV. A 1 mV gate shift on each device group
of the extracted integrator, referred to the input pair, weighs the base cross pair 0.28 and the
base cascode 0.19 at 4 Mb/s, so with the kit's mismatch parameters the input pair carried 47 % of
the 4 Mb/s variance, the base cross pair 29 % and the base cascode 22 %. The first resizing made
the base cascode (0.65 um by 2.5 um) and base cross pair (2.5 um by 1 um) four times larger at
the same W/L, in two fingers each, every pair common-centroid with dummies, and kept the
fast-mode devices at their gate area, which carry about 22 % of the 32 Mb/s variance and whose
gate sits on the cascode sources. Ten samples at the fast corner gave a worse-mode sigma of
1.67 mV, but levels_cascode fell to 0.2305 V at the fast corner, 1.08 V, 85 C, against 0.25 V,
because the longer cascode has about 12 mV less gate-source voltage, and stage_fast to 10.30 dB.
A lower VCAS tap (k of 0.665 and 0.661) restored the headroom but cost 4 Mb/s gain (30.60 dB at
the slow corner, 1.08 V, 85 C), and 2 pF or 3 pF on VCAS did not restore it. The second resizing
narrowed the base cascode to two fingers of 0.5 um by 5 um (W/L 0.2). It gives levels_cascode
0.2646 V, gain 25.95 dB at 32 Mb/s and 31.67 dB at 4 Mb/s at the slow corner, 1.08 V, 85 C, a
loop gain of 0.845 at the fast corner, 1.32 V, 85 C, stage_fast 10.37 dB, and worse-mode sigmas of
1.64, 1.95 and 1.70 mV at tt, slow and fast over the locked 30 samples (signoff sim of each row's
bench, integrator extracted, sampler and bias schematic). The noise estimate rose from 214 uV
to 238 uV rms at the slow corner, 85 C, against 250 uV.

Start-up fault caught by the other wake row
-------------------------------------------
Before the integrator's offset repair the beta multiplier without its start-up failed wake_slow
and met wake_fast at every corner. On the repaired integrator it meets wake_slow at every corner
(874.9 ns, 875.1 ns and 874.8 ns at tt, slow and fast) and fails wake_fast at the slow corner,
where a decision under READY at 32 Mb/s is wrong (clean-clone CI run of commit beeea38). Both
entries stay, and the one that is not caught is listed in signoff/pending.


CI over its time
----------------
A clean clone of commit a154858 ran ``bash .ci/run`` green in 124 minutes on 8 cores, past CI's
limit of 120 minutes, where the same commit had taken 69 min 38 s before. Every bench ran at
reltol 1e-4, ten times ngspice's default, from the configuration. In a run of the gain bench at
tt, 1.08 V, 85 C, ngspice spent 14.4 s of its 15.5 s in the 4 Mb/s transient loading the
device matrix, so the cost of a bench is the count of its time points and Newton iterations,
most of them at clock edges: about 2 s a clock period of rx_front at tt. The first measurements,
each ``signoff sim`` of one bench on one corner, gave 81 s for an offset sample, 625 s for the
wake bench and 750 s for chain_fast at tt. The next notes give what was changed.

With the changes of the next three notes and the offset deck at trtol 20, a clean clone of
commit e5fd28c ran ``bash .ci/run`` green in 28 min 12 s on 8 cores with 161.6
processor-minutes (user and system of ``/usr/bin/time``). With the offset and loop decks back
at trtol 7, a clean clone of commit 6ab2a2c ran it green in 39 min 36 s with 236.2
processor-minutes, over the budget of 200 processor-minutes that a machine of two cores needs
to finish within CI's 120 minutes. Of its runs, the 90 offset samples took 7294 s, chain_fast
1355 s, wake 718 s, gain 585 s, model 467 s and chain_slow 415 s (each run's time from its run
folder, summed). The machine was slower that day: the gain bench, whose deck is the same in both
commits, took 585 s over its 12 runs against 415 s, and the wake bench 718 s against 512 s.
Three tries at the offset bench's share are recorded in the next note (trtol 20, which stopped
samples at the slow corner; a shorter lead and a clock held low before the staircase, each of
which left a sample at the slow corner reading 99), and the budget stays listed in
signoff/pending.

Solver settings by bench
------------------------
Every run in this note and the two after it simulated the chain as signoff/volley_rx.toml does:
the integrator extracted, rx_ctrl as its gate netlist where the macro is simulated, and the
other blocks from their schematics.
The configuration keeps method=gear reltol=1e-4 rshunt=1e12, because reltol also sets Newton's
convergence, which carried the runs through the stalls at the input MIM. The gain, levels,
trip, supply, model, chain and wake benches now set their own truncation control in their decks,
the offset and loop benches keep the configuration's after trials below, and each setting was
compared with the old one on the same runs (``signoff sim`` of the bench, old deck on a worktree of commit a154858, new deck on
the change):

- gain and model, levels, trip and supply: trtol 20 against ngspice's 7. Gain at tt and at
  the slow corner, four crossings each: every figure within 0.011 dB (30.180 to 30.169 dB at
  tt, 1.08 V, 85 C, the largest move), every common mode within 0.23 mV, 33 s a run against
  44 s. At tt: supply 46.418 uA against 46.485 uA and 11.150 uA against 11.177 uA, loop gain
  0.77319 against 0.77315 (the loop deck at trtol 20, since returned to 7, below), cascode headroom 0.37400 V against 0.37391 V, cross tail 0.19152 V
  both, trip points -0.14062 mV and -0.42188 mV both, model_gain 0.031 dB against 0.030 dB.
- offset: trtol 20, with abstol 1e-13 and vntol 1e-7. At trtol 20 alone, six samples at tt and
  six at the slow corner gave the same trip in both modes on all 24 (64 s a sample against
  81 s), but in the clean-clone CI run of commit 79f0f1b sample 16 at the slow corner stopped
  in its 32 Mb/s lead at 282.5 ns with a timestep too small at rxp, the input MIM's stall. The
  same sample went through at trtol 7 and 10, at trtol 20 with 0.25 ns steps, and at trtol 20
  with the wake deck's abstol and vntol, each with the same trips (1.875 mV in both modes), the
  last in the least time (57 s against 68 s at trtol 7). With those tolerances all 90 samples
  ran (``signoff sim signoff/volley_rx.toml offset``), and the 89 that the CI run had finished
  gave the same trips as there. trtol 50 moved 5 of the 24 trips by one level (0.75 mV) and
  reltol 1e-3 moved 6. Then ``make mismatch`` on commit e5fd28c stopped 2 of the 30 samples of
  the second draw (seed 2) at the slow corner, each in its 4 Mb/s transient at 126.1 ns with a
  timestep too small (sample 20003 at rxp, sample 20025 at rx_clkgen's clock enable). Run again
  from their decks, both stopped with itl4 50 as well, and both went through with 0.25 ns
  steps (81 s and 87 s), at trtol 10 (63 s and 78 s) and at trtol 7 without the lower abstol
  and vntol (65 s and 79 s), each with the same trips (1.875 mV and -0.375 mV at 32 and 4 Mb/s
  for 20003, -0.375 mV and 0.375 mV for 20025). trtol 20 saved a quarter of a sample's time but
  stops a sample now and then at the slow corner, and trtol 10 saved nothing, so the offset
  deck is back at the configuration's settings (trtol 7, abstol and vntol at their defaults),
  the settings that ran the locked draw and the second draw before, and keeps the staircase
  change of the next note.
- chain_fast and chain_slow: trtol 50. The same decisions as before at tt, all 127 and all 32
  right, in 323 s against 750 s and 102 s against 190 s, first with largest steps of 1 ns and
  4 ns from the S1 windows where the print step had set 0.5 ns and 2 ns. With the 1 ns step,
  ``make crossings`` on commit e5fd28c stopped chain_fast at ss_bcs, 1.08 V, 85 C in its lead
  (594.8 ns, timestep too small at rxp), and so did the wake deck's abstol and vntol added to it;
  the deck of commit a154858 went through there in 578 s, and trtol 50 with the 0.5 ns print
  step as the largest step in 318 s, with no error. Both chain decks now keep the print step as
  their largest step: at tt they gave the same 127 and 32 decisions as with the larger steps,
  in 395 s and 119 s against 416 s and 119 s for the larger steps in ``make typ`` (one run each,
  with other runs on the machine), so the larger step had bought nothing.
- loop: back at ngspice's trtol of 7. At trtol 20, ``make mismatch`` on commit e5fd28c stopped
  on balanced sample 1 at the slow corner, 1.08 V, -20 C (313.9 ns, timestep too small at
  rx_clkgen's clock enable), where the deck of commit a154858 gave 0.6174 for the same sample.
  The loop row is a small share of CI (225 s of its runs in the clean-clone CI run of commit
  e5fd28c).
- wake: reltol 1e-3 in its deck, with its abstol of 1e-13 and vntol of 1e-7, and largest steps
  of 0.5 ns and 2 ns where 0.25 ns and 0.5 ns had been set. Both rows gave 765.508 ns and
  874.883 ns at tt as before, 765.74 ns and 875.11 ns at the slow corner (765.72 ns and 875.1 ns
  in the CI run of commit beeea38) and 765.39 ns and 874.76 ns at the fast corner. On the
  start-up fault patch it gave the verdicts of signoff/pending at every corner: wake_fast failed
  at the slow corner and wake_slow met at all three (874.88 ns, 875.11 ns, 874.76 ns). trtol 50
  in the same deck also failed wake_slow at the slow corner under the fault, so that fault's
  verdict rests on the solver's truncation control, and it is not used.

Three tries were dropped. A larger step limit at reltol 1e-4 (2 ns in the gain bench's 32 Mb/s
transient) was 19 % slower and moved the gain by 0.018 dB, because the truncation error set the
steps there, not the print step. Holding the clock low until four periods before the offset
staircase, to save the clock edges of the lead, left one sample at the slow corner whose
decisions changed twice at 32 Mb/s, so that it read 99. A 32 Mb/s lead of seven periods
(218.75 ns) in place of thirteen, to save about a seventh of a sample's time (the lead to the
first read took 22 s of 64 s in sample 1 at tt, timed in its deck), gave the same trips on
samples 1 to 6 at tt and on five of six at the slow corner, but sample 2 there decided 1 at
-9 mV and -8.25 mV, the first two levels, read at 234 ns and 266 ns, and 0 from the third at
297 ns on, so that it read 99 too (``signoff sim signoff/volley_rx.toml offset --corner slow
--samples 6`` on commit 6ab2a2c with the lead changed): at the slow corner the chain needs about
290 ns from EN to decide rightly at -8 mV, and the lead of 406 ns stays.

Offset staircase at 4 Mb/s from the 32 Mb/s trip
------------------------------------------------
The 4 Mb/s staircase now starts six levels below the level at which the 32 Mb/s decisions
changed, on the same grid, and runs again six levels lower when its first level does not
decide 0. On the six samples at tt and six at the slow corner above, every 32 Mb/s trip stayed
and 8 of the 12 trips at 4 Mb/s moved up by one level (0.75 mV), none down: a level lasts
250 ns at 4 Mb/s, and the input coupling (RS CC1 = 24 us) loses the staircase's mean while it
climbs. From -9 mV that droop, estimated from the mean level and its time, had moved the trip
by about -0.5 mV by the time it was reached; from six levels below it the estimate is about
-0.15 mV. The offset row's sigma takes the spread of the samples, which the droop shifted
nearly alike; its figures with the new staircase stand in the README beside the old ones. A
sample took 46 s at tt and the slow corner against 81 s with this change and trtol 20 together.
Back at trtol 7, the 30 samples of the second draw (seed 2) at the slow corner took 73 s each
on average, six at a time (``signoff sim signoff/volley_rx.toml offset --corner slow --samples
30 --seed 2``), and gave a worse-mode sigma of 2.155 mV, 1.917 mV at 32 Mb/s and 1.794 mV at
4 Mb/s, against 2.15 mV, 1.92 mV and 1.67 mV with the staircase from -9 mV at 4 Mb/s (commit
beeea38).

Wake records shortened
----------------------
Each start-up fault entry reruns the wake deck at every corner, one corner after another. The
records now run on for 4 decisions under READY at 32 Mb/s (bits 24 to 27, 0101) and 5 at
4 Mb/s (bits 3 to 7, 11110) where they ran for 8, so that each mode still judges both values.
The wake deck took 196 s at tt against 625 s, with the same figures, and the start-up fault
verdicts at all three corners were those of the longer records: at the slow corner the first
wrong decision under READY at 32 Mb/s is the second.
