Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
is a failing case that they worked through by hand, its severity, the fix that the plan took, and
the test or run that covers it now. A second reading of the plan added two more cases (12 and 13).
Changes that the transistor-level work made to the plan follow the table, with the figures that
support them.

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
     - Faults no_startup, no_startup_wake_fast and no_startup_wake_slow. Only the last is caught
       (see the failures note); the other two are listed in signoff/pending.
   * - 3
     - With FCLK = EN and not CLK, EN rising while CLK is low gives the flop a clock edge as the
       sampler leaves reset.
     - Wrong or unknown first decision.
     - FCLK = not (EN and CLK), with no edge at EN's rise.
     - Bench wake, with EN raised in the S1 precharge, in the S1 window and with the clock low.
       The reset test of the control logic is not built yet.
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
     - Row gain_fast at every corner and crossing. The extracted run waits for the layout.
   * - 10
     - A three-sigma step of the base cross device raises the slow-mode loop gain to 0.66.
     - None against the 0.9 row; the budget was wrong.
     - Budget restated.
     - Row loop_gain in both modes. Loop gain with mismatch samples has not been run.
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
     - READY belongs to the control logic, which is not built yet. Its rule is kept for it:
       READY after 24 periods at 32 Mb/s and with the second full S1 window's decision at
       4 Mb/s, and the wake bench is to time the first decision under READY and fail any wrong
       one after it.
     - Not covered yet; listed in signoff/pending.
   * - 13
     - The offset bench named no mode. Slow mode has the larger budget (1.75 mV against
       1.25 mV), so a bench run at 32 Mb/s alone could pass a design that fails at 4 Mb/s.
     - Could pass an offset over the row.
     - Every mismatch sample runs the staircase in both modes with the same device draw and
       prints the signed value of larger magnitude as input_mv.
     - Row offset_sigma (bench offset prints fast_mv, slow_mv and input_mv).

Changes to the plan
-------------------

Tail units of 1 um fingers
   The plan scaled mirror and fast-mode devices by width. In sg13_lv at L = 1 um the current per
   um of a single finger rises with the finger width (a plain ngspice run of the integrator's
   netlist with an ideal bias diode) (0.37 uA/um at 1 um, 0.45 uA/um at 3 um and
   0.85 uA/um at 12 um against 0.52 uA/um at 4 um, tt). Every mirror is therefore a number of
   1 um fingers, and the fast cascode and cross devices are fingers of their base devices.

Stage current
   The unit tail current is 0.5 uA, so a stage draws 10 uA in fast mode (8 uA input tail, 2 uA
   cross tail, s3 = 0.2) against 8.4 uA in the plan. The input device carries 4 uA at 0.2 uA per
   square (W = 20 um, L = 1 um).

Integration capacitance
   CF is 222 fF and CS 358 fF a side. The output node carries about 80 fF of devices and wiring
   besides CF (an estimate from the droop of the integrator's netlist alone at tt), and the
   slow-mode capacitance was sized from the measured slow current, so CS is
   1.6 times CF rather than 1.19 times.

Same cell for both stages
   S1 and S2 are one cell. S1's output carries the coupling load, so S1 droops less than S2; at
   tt, 1.2 V, 27 C the chain gives 31.4 dB at 32 Mb/s and 34.2 dB at 4 Mb/s (gain bench,
   schematic), against the plan's 33 dB and 36.5 dB.

VCAS tap and precharge
   VCAS is at k = 0.75 rather than 0.69, which moves 35 mV from the cascode's margin at the fast
   corner, 1.08 V, 85 C (0.275 V left) to the cross-pair tail at the slow corner, 1.08 V, -20 C
   (0.112 V); levels bench, schematic, CI run. The precharge devices are 6 um wide, so that S1 is fully restored in the 1.5 ns
   precharge with CS switched in.

Coupling values
   CC1 is 5 pF and RS 4.8 Mohm (24 us); CC2 is 0.6 pF. The divider chain is 3.27 Mohm of rppd and
   draws 0.3 uA at tt. Every tap has a cap_cmim decoupling capacitor (1 pF on VCAS and VCM1,
   5 pF on VCM2).
