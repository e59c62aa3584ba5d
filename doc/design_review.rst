Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
is a failing case that they worked through by hand, its severity, the fix that the plan took, and
the test or run that covers it now. A second reading of the plan added two more cases (12 and 13), the review of the first cut
at transistor level added five more (14 to 18), and the review of the control logic and the
model four more (19 to 22). Changes that the transistor-level work made to
the plan follow the table, with the figures that support them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A VCAS fixed by a mirror diode and VCM1 at 0.55 VDD leave the input device with no
       drain-source voltage at tt, and the stack needs more than VDD at the slow corner, 1.08 V,
       -20 C.
     - Breaks gain and common mode.
     - VCAS, VCM2 and VCM1 are taps (k = 0.75, 0.53, 0.25 as built) of one always-on rppd chain with a
       diode-connected foot at the input devices' density.
     - Rows levels_cascode and levels_tail at every corner and crossing; rows gain_fast,
       gain_slow, cm_fast, cm_slow.
   * - 2
     - A wake figure taken at the first decision that happens to be right, or a start-up figure
       taken against a final current of zero, passes with the bias dead.
     - A locked row passes on a broken circuit.
     - Wake counts to the first decision of an error-free run that lasts to the end of at least
       32 decisions, on a pattern that starts with ones. Start-up fails below 30 % of the design
       current. Measures that do not trigger give failing values.
     - Faults no_startup, no_startup_wake_fast and no_startup_wake_slow. Since the integrator's
       offset repair only no_startup_wake_fast is caught, at the slow corner (see the failures
       note); the other two are listed in signoff/pending.
   * - 3
     - With FCLK = EN and not CLK, EN rising while CLK is low gives the flop a clock edge as the
       sampler leaves reset.
     - Wrong or unknown first decision.
     - FCLK = not (EN and CLK), with no edge at EN's rise. The flop now sits in rx_ctrl behind
       a clock gate that opens only while CLK is low after EN rises (case 19).
     - Bench wake, with EN raised just after a clock rise and just ahead of one; the logic
       bench (EN at six phases of CLK around the model) and the reset test in Icarus on the RTL
       and on the synthesized netlist (bench logic).
   * - 4
     - With one switched tail, slow mode moves the cascode and cross pair to another density, so
       loop gain and droop depend on the mode.
     - Thin margin on gain_slow; loop gain unknown in slow mode.
     - Cascode, cross pair and both tails have a base device and a fast device of three base
       fingers, so every density is equal in both modes; CS adds the slow-mode capacitance.
     - Rows loop_gain and gain_slow, both modes, every corner and crossing.
   * - 5
     - With a fixed VCM2, S1's droop at ff, 85 C pulls the S2 inputs down until the S2 tail has
       under 0.15 V.
     - Breaks gain and common mode at that crossing.
     - VCM2 is a tap at k = 0.53 that tracks the threshold.
     - Rows cm_fast and cm_slow; the levels bench prints the S2 input common mode (s2_cm_v).
   * - 6
     - Minimum-area cascodes add about 1 mV of offset through gm3/gm1, for 2.3 to 2.8 mV sigma.
     - Breaks offset_sigma.
     - Input devices of 20 um2 and cascodes of 1.3 um2 in their base device.
     - Row offset_sigma, 30 fixed-seed samples at every corner.
   * - 7
     - In slow mode only the base cascode and cross devices conduct; at 0.26 um2 the cascode alone
       gives 2.05 mV.
     - Breaks offset_sigma in slow mode.
     - Cascode at L = 2 um, base cascode and base cross devices of about 1.3 um2.
     - Row offset_sigma; each sample is measured in both modes (case 13).
   * - 8
     - The cascode headroom criterion of 0.15 V was below its saturation voltage at the fast
       corner, 1.08 V, 85 C.
     - Cascode leaves saturation; gain falls, loop gain rises.
     - Criterion of Vdsat plus 0.05 V (0.25 V); VCAS tap at k = 0.69 in the plan, 0.75 as built.
     - Row levels_cascode at every corner and crossing.
   * - 9
     - The cascode-source pole costs 2.3 dB a stage at the slow corner, -20 C, fast mode.
     - Worst fast gain near 27.6 dB, still above 24 dB.
     - Budget restated; P is kept short.
     - Row gain_fast at every corner and crossing on the extracted integrator, and row
       stage_fast of its own configuration.
   * - 10
     - A three-sigma step of the base cross device raises the slow-mode loop gain to 0.66.
     - None against the 0.9 row; the budget was wrong.
     - Budget restated.
     - Row loop_gain in both modes. ``make mismatch`` (30 samples, extracted integrator) gives
       at most 0.774 at the slow corner and 1.006 at the fast corner, 1.32 V, 85 C, so the
       restated bound is not met with mismatch; listed in signoff/pending.
   * - 11
     - The slow-mode gain of 38 dB was optimistic by about 1.5 dB.
     - None against the 30 dB row.
     - Budget restated to 36.5 dB.
     - Row gain_slow.
   * - 12
     - READY rises at the eighth CLK fall in both modes: 1.75 to 2 us after EN at 4 Mb/s, after
       the first correct decision, and as early as 219 ns at 32 Mb/s, possibly over wrong
       decisions. The wake bench compares DOUT alone.
     - A user who waits for READY loses time at 4 Mb/s, or takes wrong decisions at 32 Mb/s.
     - rx_ctrl counts full windows after EN and raises READY at the clock fall after the 24th
       full-window rise at 32 Mb/s, and with the decision of the second full window (the fall
       after the third rise) at 4 Mb/s. The wake figure is EN to the rise of READY, and the
       bench fails unless every decision under READY is right.
     - Rows wake_fast and wake_slow at every corner (the whole macro with rx_ctrl as kit
       cells); row logic_bench; fault ready_early, caught by logic_bench.
   * - 13
     - The offset bench named no mode. Slow mode has the larger budget (1.75 mV against
       1.25 mV), so a bench run at 32 Mb/s alone could pass a design that fails at 4 Mb/s.
     - Could pass an offset over the row.
     - Every mismatch sample runs the staircase in both modes with the same device draw and
       prints the signed value of larger magnitude as input_mv.
     - Row offset_sigma (bench offset prints fast_mv, slow_mv and input_mv).
   * - 14
     - The tail switches sat between each mirror and the common source of its pair, so
       integration neither started at the rise of INT nor stopped at its fall. At the slow
       corner, 1.08 V, -20 C and 32 Mb/s, S1's output common mode fell 47 mV during the S2
       window, S2's input common mode moved 49 mV while S2 integrated, and the output difference
       started 2.5 to 3.1 ns into a 14.1 ns window.
     - Gain lost in fast mode, S2 integrated on a moving common mode.
     - The tails are never switched. Each cascode drain is steered by two PMOS switches, to the
       output while INT is high (gate INT_N) and to VDD otherwise (gate INT), so the tail
       currents and the cascode sources keep their working levels between windows. INT_N comes
       from the gate ahead of the INT driver, so the output switch opens before the VDD switch
       closes.
     - Bench window (``make window``, extracted integrator) at the slow corner, 1.08 V, -20 C:
       integration starts 0.20 ns after INT1 (straight line through 20 % and 60 % of the droop),
       the precharge is released 0.13 ns before INT1 rises, and during the S2 window S1's output
       common mode moves -0.56 mV and S2's input common mode -0.61 mV.
   * - 15
     - The gain budget took the loop gain as gm3/gm5. From device operating points the stage
       transconductance is gm1 gc/(gc + gds1 + gds3 - gm3) with gc = gm5 + gmb5 + gds5, so the
       loop gain that sets the gain is gm3/(gc + gds1 + gds3), 0.37 at tt in the first cut
       against the 0.47 of gm3/gm5. The first cut's gain_slow miss was put down to the
       droop alone.
     - The budget overstated the gain by 2 to 4 dB a stage; gain_slow missed at the slow
       corner.
     - Budget restated below with these forms. The gap was closed at its causes: the tail
       mirrors' drain-voltage error (2 um units), the true loop gain (s3 = 0.25, a longer
       cascode and a wider cross pair), the late start of case 14, the coupling loss (CC2 of
       1 pF) and the headroom left at the fast corner (CF, CS and the VCAS tap).
     - Rows gain_fast and gain_slow at every corner and crossing, loop_gain, levels_cascode and
       levels_tail; the budget figures come from a block run of S1's operating point at
       mid-window.
   * - 16
     - The gain bench read S2 0.05 ns before the clock rise, while INT2 falls about 0.6 ns
       after it at the slow corner, so S2 was read before its window ended (0.4 dB low). The
       sampler's reset then lifted S2's outputs 0.135 V above VDD at the start of the next S2
       window at tt, and its kickback dropped S2's common mode after the read.
     - A gain figure read early; S2 integrating from above VDD.
     - Each stage is read at the fall of its own INT (measured in the deck). The lift is kept. It
       comes from the channel charge of the sampler's input devices when the sampler resets at
       the clock fall, and it only raises S2's common mode, so S2 starts its window above VDD
       with more cascode headroom. Moving the reset into S2's precharge (SCLK from the clock
       rise to CLKD) removed the lift but cut S2's cascode headroom at the fast corner, 1.08 V,
       85 C from 0.30 V to 0.16 V at 32 Mb/s, so it was not taken (see the failures note). The
       kickback acts on S2's held output after the decision has started and moves its common
       mode only.
     - Bench gain; bench window at the slow corner, 1.08 V, -20 C (lift 84 mV, kick -74 mV on
       S2's common mode, extracted integrator); rows chain_fast and chain_slow with no error at
       every corner.
   * - 17
     - DOUT was unloaded in every bench.
     - The flop's output edge was faster than on the chip.
     - The chain, wake and gain benches load DOUT with a kit inverter (sg13g2_inv_1) over a
       20 fF wire estimate.
     - Rows chain_typical, chain_fast, chain_slow, wake_fast and wake_slow.
   * - 18
     - ``make noise`` printed its figure without saying that it is an estimate, and in slow mode
       judged the 4 Mb/s figure against the 32 Mb/s limit. The post scripts ran python3 from
       PATH, so ``signoff sim`` outside make failed for lack of scipy.
     - A figure presented as a measurement; a false miss.
     - The noise bench runs .noise in both modes and prints input_uv (32 Mb/s, the row) and
       slow_uv (4 Mb/s, no row), each with a note that it is an estimate weighted by its window;
       ``make noise`` prints those notes. Every post script runs the project's own
       .venv/bin/python.
     - Row noise; ``make noise`` and ``make noise MODE=slow``.
   * - 19
     - A counter clocked by SCLK or FCLK, which EN gates alone, sees a clock edge as EN rises
       while CLK is high, together with the release of its own reset. If the edge counts,
       READY comes with the first full window's decision at 4 Mb/s, when the bias may have had
       as little as half a period.
     - READY over a wrong decision at 4 Mb/s.
     - A clock gate of three kit cells placed in the RTL: a latch, opened by CLK low and EN
       high and reset by EN, enables an AND with CLK. The registers see only rises of full
       windows, and when EN rises within the latch's setup time of a rise, READY can come one
       window late, never early. The flow times the gate (hold of the latch against the fall
       of CLK at the AND).
     - Row logic_bench (EN 10 ps before and after each edge); rows flow_slack_slow and
       flow_slack_fast, whose hold paths include the latch at the AND; bench wake with EN just
       ahead of a clock rise.
   * - 20
     - The gate netlist of rx_ctrl (31 cells, 390 devices) more than doubles the devices of the
       chain (255 before), and every step of a transient costs in proportion. Whole-chain benches
       with the macro ran 2.4 times longer (wake at tt, 14 ms a time point against 5.9 ms).
     - CI time.
     - The benches that read analog nodes (gain, levels, offset, loop, window, stage and the
       model's block runs) instantiate rx_front, the chain without its logic, with the
       sampler's output Q loaded by a kit inverter in place of rx_ctrl's flop input. The offset
       bench reads Q at the clock fall, where rx_ctrl captures it. The benches of the macro's
       function and supply (chain_fast, chain_slow, wake, supply, sleep, pins) instantiate the
       whole macro. The wake bench runs two EN phases a mode and 8 decisions under READY (now 4
       at 32 Mb/s and 5 at 4 Mb/s, failures note, Wake records shortened).
     - Every row of the datasheet's results. Two offset samples at tt (``signoff sim offset
       --samples 2``) read Q at the fall to the same values as DOUT gave in the CI run of
       commit 2a5cef4 (-0.375 and 1.875 mV at 32 Mb/s, -2.625 and -1.125 mV at 4 Mb/s).
   * - 21
     - MODE was static while EN is high by rule only; a change while enabled switched the
       capacitance and current in the middle of a window and left READY's count for the old
       mode.
     - Two periods of wrong decisions with READY high.
     - rx_ctrl takes MODE in a latch that is open while EN is low, and the chain runs on the
       latched mode. A change while EN is high takes effect at the next enable.
     - Row logic_bench (MODE toggled three times while EN is high, and while it is low).
   * - 22
     - The planted circuit fault must move a figure of the model. A fault inside the drawn
       integrator would need its layout changed as well, because the extracted stage is what
       the chain simulates.
     - None; a choice of fault.
     - The fault crosses the two mode inverters of rx_clkgen, a schematic block, so that FAST
       follows the inverse of MODE and SLOW follows MODE.
     - Fault mode_swapped, caught by gain_fast; the model bench's fit of S1 at 32 Mb/s under
       the patch (datasheet, section Model).
   * - 23
     - In a fresh clone, ``make typ MODE=fast`` stopped with "there is no file
       build/layout/rx_integrator.gds", and so did ``make corners`` and ``make noise``, because
       only ``make check`` built the layout that signoff/volley_rx.toml names.
     - The README's first command failed for every new user.
     - One make rule builds each drawn block's GDS from its script, and every target that
       simulates a drawn block depends on the layouts. CI runs ``make typ MODE=slow`` on its
       clean clone before anything else is built and fails unless it prints errors = 0.
     - CI (.ci/run); the README's commands in a fresh clone.
   * - 24
     - The loop record with mismatch ran each sample at zero input, so the sample's own
       offset, amplified by S1, drove S2 off balance, and the maximum over the two sides
       returned the starved side's ratio, about 0.97 whatever the sample. At the fast corner,
       1.32 V, 85 C, sample 1 gave 0.184 and 0.977 on S2's two sides in 4 Mb/s mode, with
       117 mV between its cascode sources.
     - A false open record, and a plan to lower the loop gain at a cost of about 1 dB a stage.
     - The record's bench (loop_balanced, sweep/mismatch.toml) first searches, in each mode,
       for the input that sets S2's cascode sources equal at mid-window, and reports the
       product of the two sides' ratios and its square root; the record judges the root. The
       locked loop row keeps its figure at zero input without mismatch.
     - ``make mismatch``; tests/test_loop.py (known answer, unequal sides in both orders,
       garbled input).
   * - 25
     - The offset row was met at 2.489 mV against 2.5 mV, inside the scatter of a 30-sample
       sigma (about 13 %). The base cascode and base cross pair carry most of the 4 Mb/s
       variance and are interleaved in the layout, not common-centroid.
     - Another draw, or a change near the input devices, can fail a locked row.
     - The base cascode is two fingers of 0.5 um by 5 um (5 um2 against 1.6 um2) and the base
       cross pair two fingers of 2.5 um by 2 um (10 um2 against 2.5 um2), each pair in a
       common-centroid row with dummies, and the fast-mode devices keep their gate area in two
       fingers, so that the capacitance at the cascode sources grows only with the base devices.
       The worse-mode sigma over the locked 30 samples is at most 1.954 mV (slow corner; 1.64
       and 1.70 mV at tt and fast), and the gain at the slow corner, 1.08 V, 85 C is 25.9 dB at
       32 Mb/s and 31.7 dB at 4 Mb/s (clean-clone CI run of commit beeea38; failures, Offset
       repair of the integrator); 2.006 mV (1.679 and 1.703 mV at tt and fast) in the
       clean-clone CI run of commit 6ab2a2c, with the 4 Mb/s staircase from six levels below
       the 32 Mb/s trip. A second draw (seed 2) at the slow corner gives 2.155 mV
       (``signoff sim`` on the decks of commit 7e14f32; 2.15 mV with the earlier 4 Mb/s
       staircase on commit beeea38).
     - Row offset_sigma; the second draw of ``make mismatch`` at the slow corner.
   * - 26
     - The sigma of the mismatch samples hides a trip point that every sample shares, and the
       offset staircase resolves the trip point to 0.75 mV only.
     - A systematic offset of up to about 1 mV could pass unseen.
     - A bench of its own (trip) searches the trip point of the chain without mismatch with
       eight probes (0.094 mV), each held for three bits, because S1 keeps about 9 % of the
       previous bit's input in its next window (failures, Offset search misled by the previous
       probe). Project rows offset_systematic_fast and offset_systematic_slow hold it within
       +-0.5 mV at every corner. It reads -0.14 mV at 32 Mb/s at every corner and -0.42 mV,
       -0.33 mV and -0.42 mV at 4 Mb/s at tt, slow and fast (clean-clone CI runs of commits
       beeea38 and 6ab2a2c, integrator extracted, sampler and bias schematic).
     - Rows offset_systematic_fast and offset_systematic_slow; tests/test_search.py.
   * - 27
     - rx_ctrl's window counter kept its clock after READY, although it had stopped counting.
     - Current drawn for nothing: rx_ctrl took 8.5 uA of the macro's 47.0 uA at 32 Mb/s at tt
       (supply deck with rx_ctrl on a supply of its own); 7.93 uA with the counter unclocked.
     - The counter counts up to the mode's wait and is then left unclocked by a second clock
       gate (a latch open while the gated clock is low, and an AND), and READY is taken from
       the same compare. The netlist has 27 cells where it had 31.
     - Rows logic_bench and logic_reset; bench supply_split (datasheet, section Supply
       current).
   * - 28
     - The model starts each window from zero, omitting earlier bits' share at the cascode
       sources; the transistor chain fails the stretch row's condition at the fast corner.
     - Misleading figure.
     - Rate stated as the model's alone.
     - No bench runs that case.

Changes to the plan
-------------------

Tail current steering
   The plan switched each tail with INT. The tails now run for the whole period and the current
   is steered at the cascode drains (case 14), which costs the stage current outside its window
   and removes the switch from the tail mirror's headroom.

Tail units of 2 um by 2 um
   In sg13_lv the current of a mirror device in weak inversion follows its drain voltage
   strongly. At the slow corner, 1.08 V, -20 C a 1 um by 1 um unit whose drain sits at 0.2 V
   (the input tail there) carries 0.86 of the current of its diode at 0.34 V, and 0.78 at
   0.11 V (the cross tail); 2 um by 2 um units carry 0.905 and 0.83 (block run of one mirror
   pair, ngspice, kit models). Every tail mirror and the VBN diode of rx_bias are now made of
   2 um by 2 um units of 0.5 uA, with the unit count as the mirror ratio.

Stage current and loop gain
   The input tail has 3 units in slow mode and 9 more in fast mode, the cross tail 1 and 3, so
   a stage draws 8 uA in fast mode and 2 uA in slow mode with s3 = 0.25 (0.2 in the plan). The
   cross devices are 5 um by 2 um in two fingers (base) and 7.5 um by 1 um in two fingers
   (fast), which lowers their gate-source voltage for the cross tail at the slow corner. The
   base cascodes are 5 um long at a W/L of 0.2 and the fast ones 2.5 um long, which lowers gm5
   and raises the loop gain without more current. The base devices were made four times larger
   in area for the 4 Mb/s offset (finding 25).

Integration capacitance
   CF is 150 fF and CS 246 fF a side. They are sized for the cascode headroom of the extracted
   integrator at the fast corner, 1.08 V, 85 C, where slow-mode S1 binds.

VCAS tap and coupling
   VCAS is at k = 0.705 (0.75 in the first cut, 0.69 in the plan), which leaves about 0.11 V of
   cross tail at the slow corner, 1.08 V, -20 C. CC2 is 2 pF. The S2 input, with its 20 um
   gates and reset switch, is about 0.2 pF, so CC2 of 0.6 pF passed only 0.75 of S1's output;
   going from 1 pF to 2 pF alone raised the 4 Mb/s gain at the slow corner by 1.6 dB.

Power-down
   While EN is low, INT is held high (its driver is a NAND with EN), so both steering switches
   are open and the stack has no path from VDD. The SR latch's QN gate takes EN as a third
   input, so the latch is set while the macro is off rather than resting half way.

Same cell for both stages
   S1 and S2 are one cell, as in the first cut.

Control logic
   The plan's rx_ctrl registered the decision and raised READY after eight periods. READY now
   follows case 12, the registers sit behind the clock gate of case 19, and MODE is latched
   while EN is low (case 21). Its netlist is the stock flow's synthesis (31 cells), simulated as
   the kit's transistor netlists in every bench of the whole macro.

Model
   The plan's model gave each stage a gain with soft saturation and an end-of-window common mode.
   The model as built integrates over each window with the lag tau of the cascode-source pole,
   keeps the droop I T/C per side, and adds the input high-pass, the coupling ratio, the bias
   start-up and the offsets and noise. Its gain is within 0.1 dB of the transistors at every
   corner in the CI run, against 1.5 dB allowed.

Coupling values
   CC1 is 5 pF and RS 4.8 Mohm (24 us). The divider chain is 3.27 Mohm of rppd and draws 0.3 uA
   at tt. Every tap has a cap_cmim decoupling capacitor (1 pF on VCAS and VCM1, 5 pF on VCM2).

Gain budget
-----------

The stage gain at the end of its window is Gm T/C, where T is the window and C the capacitance of
one output. With gc = gm5 + gmb5 + gds5 at the cascode source, the stage transconductance is

   Gm = gm1 gc / (gc + gds1 + gds3 - gm3),

and the loop gain that sets it is L = gm3/(gc + gds1 + gds3). The loop row keeps gm3/gm5, which
is larger and errs on the safe side for stability. The table gives S1's operating point at
mid-window (block run of the chain's netlist at each corner, device operating points read at a
quarter period plus 1 ns after the clock rise, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - gm1/Id1 (1/V)
     - L
     - gm3/gm5
     - Side current (uA)
     - Gm over side current (1/V)
   * - tt, 1.2 V, 27 C
     - 32 Mb/s
     - 27.3
     - 0.52
     - 0.65
     - 4.03
     - 38.9
   * - tt, 1.2 V, 27 C
     - 4 Mb/s
     - 30.6
     - 0.50
     - 0.62
     - 1.02
     - 41.4
   * - slow, 1.08 V, -20 C
     - 32 Mb/s
     - 33.9
     - 0.44
     - 0.54
     - 2.37
     - 43.2
   * - slow, 1.08 V, -20 C
     - 4 Mb/s
     - 36.9
     - 0.43
     - 0.53
     - 0.64
     - 45.9
   * - fast, 1.32 V, 85 C
     - 32 Mb/s
     - 21.8
     - 0.58
     - 0.74
     - 6.15
     - 34.5
   * - fast, 1.32 V, 85 C
     - 4 Mb/s
     - 25.3
     - 0.56
     - 0.73
     - 1.62
     - 37.2

The side current at the slow corner, 1.08 V, -20 C is 0.59 times its tt value. The beta
multiplier alone gives 0.70 there (1.40 uA against 2.0 uA, block run of rx_bias), against 0.77
for an ideal weak-inversion reference with wcs rppd, and the tail mirrors lose the rest to their
drain voltage. Because the gain at the slow corner is set by the droop that the fast corner,
1.08 V, 85 C allows, every change above was judged by both ends at once: the gain at the slow
corner and the cascode headroom at the fast corner.
