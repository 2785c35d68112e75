WEAKTEL design review
=====================

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan, and each finding came with a worked failing case. A second reading of the
plan added cases S1 and S2, and the review of the first cut added R10 to R15. The table gives each
finding with the fix that the design carries and the test or run that covers it now. Every figure
named here is from the run ``signoff run signoff/weaktel.toml`` of the same commit, with the core
extracted and the bias cells from their schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Coverage
   * - R1
     - serious
     - With the X and P poles at three times the UGBW, the phase margin is 53 degrees, and the
       trimmed UGBW reaches about 79 MHz at ff and 27 C.
     - Both poles at 4.5 times the highest corner UGBW or more, against the node capacitance.
     - Now: the pm row at tt, ss and ff on the extracted core (81.3 degrees worst). loopgain
       prints where the phase passes -135 and -150 degrees (f135_mhz 380 MHz or more).
   * - R2
     - serious
     - Loads sized for 30% of the noise need 0.3 V of saturation voltage in a 0.2 V stack, so at
       ss they fall into triode and the loop gain drops to 46 to 53 dB.
     - Loads near gm/Id 12 at ss and 0 C. The VB_CP stack holds them at about 0.19 V of VSD at
       ss, and the PMOS cascodes have L of 1 um so the PMOS side keeps its output resistance.
     - Now: the dc_gain row on the extracted core (62.1 dB worst), the rows dc_gain_low_supply
       and dc_gain_high_supply at 1.62 and 1.98 V with VCM_REF 0.9 and 1.1 V (56.8 dB worst, ff,
       1.62 V, 1.1 V), ``make headroom`` at tt, ss and ff, and the crossings run (load margin
       61 mV or more at every crossing).
   * - R3
     - serious
     - An uncascoded CMFB diode at 0.7 to 1.2 V of VSD copies 10 to 16% more than the loads and
       gives 21 to 41 mV of systematic CM error.
     - Diode cascoded on VB_CP, a matching dummy on the OUT-side drains, L of 1 um in the
       mirrors.
     - Now: the cm_err row on the extracted core, 20 samples at each corner (11.0 mV worst), and
       ``make cmerr-nominal`` without mismatch (1.1 mV worst, at ss). The diode cascode stays in
       saturation at every corner and VCM_REF (``make headroom``, 22 mV or more, at ff) and at
       every crossing (18.9 mV or more).
   * - R4
     - serious
     - With pfet_01v8 the CTRL node sits so low at ss, 1.62 V and 0 C that the sense devices
       leave saturation over the VCM_REF range.
     - Loads, cascodes and the CMFB diode in pfet_01v8_lvt, and CTRL and the sense devices in
       the headroom stack.
     - Now: ``make headroom`` at ss prints the CTRL margin (416 mV or more) and the sense source
       margin (45 mV at VCM_REF 0.9 V, the least), and the crossings run at VCM_REF 0.9 and 1.1 V
       (``doc/crossings.md``) gives 12.5 mV or more on the sense sources at every crossing.
   * - R5
     - serious
     - A kit MIM load moves by about 12% with the capacitor corners, which the current trim cannot
       see, so the trimmed UGBW leaves 69 to 81 MHz at ss and ff.
     - The load is an exact 0.5 pF bench capacitor per side.
     - Now: the ugbw_spread row at tt, ss and ff (71.6 to 77.5 MHz). Note that the CM loop's
       lead capacitors (R10) are kit MIMs on the outputs, 168 fF each, so a share of this case
       is back: at the same ITEST the ss UGBW sits about 5% below tt. The row still holds with
       the trim step.
   * - R6
     - serious
     - At ff the output CM is in its band before VDD reaches 90%, so a measure started there
       finds nothing or a negative time.
     - startup_us is the last band entry less the 90% time, at least zero, over a run that goes
       on 31 us past the 90% point. No value only when the CM is outside the band at the end.
     - Now: the startup row at tt, ss and ff (0 us at ff) and the start-up tests of the
       measurement in the tcltest suite.
   * - R7
     - serious
     - Once the core is drawn, a CMFB fault patched into the schematic alone leaves the extracted
       core clean.
     - The CMFB mirror-ratio fault patches the schematic and the layout script together.
     - Now: the cmfb_ratio fault, a patch of the CMFB schematic and the layout script together.
       LVS stays clean and cm_err fails (up to 90 mV) on the extracted core in CI. Its second
       entry, cmfb_ratio_model, fails the model's CM-error row model_cm_err (61 to 79 mV at
       tt, ss and ff), because the model reads its CM error from the faulty netlist.
   * - R8
     - serious
     - The trim absorbs a weight slip inside the DAC, and a search that fails on an
       out-of-range target is a crash rather than a catch.
     - The planted fault doubles the ITEST mirror, so the search pins at 0000. The procedure
       returns the end code and ``in_range = 0``.
     - Now: tcltest cases for targets above and below the range, and the itest_mirror fault,
       which pins the search at 0000 and fails ugbw_spread (51.2 MHz at ss) in CI.
   * - R9
     - minor
     - A code searched at one supply and used at another loses current through the DAC's output
       resistance.
     - The DAC has a shared cascode (MDC). The search runs at 27 C and 1.8 V, which replaces the
       plan's search at the corner's own supply (case S1), and trimshow prints ITEST at 1.62 and
       1.98 V.
     - Now: the ugbw_spread row and the project's rows itest_supply_low and itest_supply_high
       (shift of 0.21% or less at each corner). Later: the datasheet.
   * - S1
     - serious
     - A part trimmed once at 1.8 V is used from 1.62 to 1.98 V. A search at each corner's own
       supply raises the code at ss and hides the bias's supply dependence from ugbw_spread.
     - The search runs at 27 C and 1.8 V with the corner's process and resistors. The code is
       applied unchanged at the corner's supply and temperature in loopgain and trimshow.
     - Now: the ugbw and pm rows at ss (1.62 V, 0 C, with the 1.8 V code) and the
       itest_supply_low and itest_supply_high rows. The measured shift is at most 0.21%, so the
       case does not bite this bias, but the benches no longer depend on that.
   * - S2
     - serious
     - The start-up row checks only the output CM, which the CMFB holds even when the bias has
       stuck at a fraction of its current. A 10 us ramp can also kick a dead start-up branch.
     - The startup bench runs a ramped copy beside a copy started from nodesets and returns no
       value unless its supply current is within 10% of the reference (supply_mismatch_pct).
       A second bench repeats it with a 10 ms ramp.
     - Now: the startup row at tt, ss and ff, and ``make startup-slow`` in CI. A scratch run with
       the kick devices MS3 and MS4 removed from the bias netlist gave 2.2 nA against 54 uA on
       the 10 us ramp at tt, and the bench gave no value. On the 10 ms ramp the same netlist
       started, so the slow ramp is not the harder case for this bias.
   * - R10
     - serious
     - The CMFB loop, broken at CTRL, crossed over near 18 MHz with 42 to 48 degrees, and the
       50 mV VCM_REF step overshot by 21 to 28%. The CTRL pole sat near the crossover.
     - A MIM lead from each output to CTRL (CLP and CLN, 9 um square, 168 fF each), with the
       mirror ratio unchanged.
     - Now: the project row cm_pm from the cmloop bench, a Tian probe in CTRL between the diode
       and the load gates on the leaf schematics with the extracted CTRL and output wiring added
       (67.1 degrees worst, at ff; 69.2 degrees at ff, 1.62 V, VCM_REF 1.1 V in the crossings
       run), and the project row cm_overshoot on the extracted core (4.4% worst, at ff).
   * - R11
     - serious
     - Lowering the sense gm to slow the CM loop doubles the mismatch share of cm_err.
     - The phase comes from the lead. The sense pairs are wider than in the first cut (W of
       2.4 um) for the CMFB tail's headroom, which raises their gm, and the lead grew with them.
     - Now: the cm_err row, 20 samples at each corner, after every CM loop change (11.0 mV worst
       on the extracted core, against 17.6 mV on the first cut), and the cm_pm row.
   * - R12
     - serious
     - A series degeneration resistor in each sense source would push the CMFB tails into triode
       at VCM_REF of 0.9 V and move the output CM by 43 to 64 mV.
     - No degeneration. Where it is ever needed, it is split-source only.
     - Now: ``make headroom`` at tt, ss and ff, VCM_REF 0.9 to 1.1 V, with the CMFB tail margin
       at 43 mV or more at tt and ss and 22 mV or more at ff, and the crossings run (12.5 mV or
       more, slow_rc_low at 0.9 V).
   * - R13
     - serious
     - Extraction flattens the core, so xdut.xcore.xtele.tail becomes xdut.xcore.xtele_tail, and
       a nodeset on the old name no longer reaches the node.
     - Every inner core nodeset is written under both names. ngspice 45 stops with a syntax
       error on a missing node whose value is an expression, so the inner core nodes take
       plain numbers, and only nets that keep their names track the supply.
     - Now: ``tests/nodesets.test``, run by ``make test`` after ``make extract`` in CI, fails when
       a schematic-name core nodeset has no extracted twin or an extracted name is no net of
       ``build/extracted/weaktel_core.spice`` (11 names checked). Every row runs on the extracted
       core with these nodesets.
   * - R14
     - serious
     - Once the core is drawn, the leaf netlists are no longer supplied and lose their wire
       estimates, so the cmloop row would fail to run or judge a circuit without wiring.
     - The cmloop deck includes the tele and cmfb netlists itself and adds the extracted CTRL
       and output wiring (75 and 65 fF). On the drawn core the overshoot row holds the CM loop.
     - Now: the cm_pm row with the core drawn and only the bias cells and the core listed, and
       the cm_overshoot row at every corner on the extracted core (at most 9%).
   * - R15
     - minor
     - CMFB tails at the unshielded ends of the tail row shift against MTAIL, and the
       extraction carries no stress parameters to show it.
     - The tail row has end dummies, and MTA and MTB sit at mirrored places inside MTAIL.
     - Now: the layout script's tail row (DUMMY, two MTAIL, MTA, four MTAIL, MTB, two MTAIL,
       DUMMY). LVS checks its connections, and no check or simulation judges the placement or
       stress.
