WEAKTEL design review
=====================

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan, and each finding came with a worked failing case. A second reading of the
plan added cases S1 and S2, the review of the first cut added R10 to R15, and the review of the
first release added R16 to R36. Of those, R20 to R23 and R27 to R31, on the benches and the trim
under mismatch, are in the table. The others (R16 to R19, R24 to R26 and R32 to R36), on the
power, the swing and the drawing of the whole macro, are not fixed yet and are not listed. The
table gives each finding with the fix that the design carries and the test or run that covers it
now. Every figure named here is from the run ``signoff run signoff/weaktel.toml`` that ``.ci/run``
made on commit 3618861, with the core extracted and the bias cells from their schematics, unless
another run is named.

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
     - Now: the pm row at tt, ss and ff on the extracted core (81.4 degrees worst). loopgain
       prints where the phase passes -135 and -150 degrees (f135_mhz 380 MHz or more).
   * - R2
     - serious
     - Loads sized for 30% of the noise need 0.3 V of saturation voltage in a 0.2 V stack, so at
       ss they fall into triode and the loop gain drops to 46 to 53 dB.
     - Loads near gm/Id 12 at ss and 0 C. The VB_CP stack holds them at about 0.19 V of VSD at
       ss, and the PMOS cascodes have L of 1 um so the PMOS side keeps its output resistance.
     - Now: the dc_gain row on the extracted core (62.0 dB worst), the rows dc_gain_low_supply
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
       every crossing (19.0 mV or more).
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
       (67.0 degrees worst, at ff; 69.1 degrees at ff, 1.62 V, VCM_REF 1.1 V in the crossings
       run), and the project row cm_overshoot on the extracted core (4.3% worst, at ff).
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
     - Each netlist has its own nodeset file: ``benches/nodesets_extracted.spice`` names the
       flat nets and ``benches/nodesets_schematic.spice`` the hierarchical ones, with the same
       values, and the shared ``benches/nodesets.spice`` sets no core node. ngspice 45 stops with
       a syntax error on a missing node whose value is an expression, so each file names only
       nets of its own netlist, and every core value is an expression of vdd or vcm_ref.
     - Now: ``tests/nodesets.test``, run by ``make test`` after ``make extract`` in CI, fails when
       an extracted-file name is no net of ``build/extracted/weaktel_core.spice``, a
       schematic-file name no net of the leaf netlists, or the two files differ in their nodes or
       values. The bench header picks the file for the core in use (R28).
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
   * - R20
     - serious
     - The loop-gain bench read one side of the Tian probe (v(outp) and i(vprobep)), which is
       right only for a perfectly symmetric netlist. With mismatch on (seeds 1 to 10, tt, code
       1000) it gave 39.2 to 50.3 dB or aborted, where half the difference of the two sides gives
       63.0 to 64.3 dB.
     - ``bench::loop_readout`` takes both probe readings as half the difference of the two
       sides, (v(outp) - v(outn))/2 and (i(vprobep) - i(vproben))/2.
     - Now: ``tests/bench.test`` (loop_readout-1.1 to 1.5) runs a loop of two transconductors
       with unequal halves (``tests/cases/loop_unequal.spice``) against its closed form, and
       shows the one-sided reading wrong in sign or far low on it. The project row
       dc_gain_mismatch holds the loop gain with 10 mismatch samples at ss (62.6 to 64.4 dB in
       the CI run on commit 3618861; 61.5 dB least over 10 samples a corner at tt, ss and ff in
       ``make datasheet-loopgain``).
   * - R21
     - serious
     - With the ITEST mirror fault at ff the trim ends at code 0000 with in_range 0 and a trimmed
       UGBW of 70.1 MHz, which the ugbw_spread row passes. No row held in_range.
     - The project row in_range (at least 1) at every corner, and a second entry of the
       itest_mirror fault, itest_mirror_range, that this row must catch.
     - Now: the in_range row (1 at tt, ss and ff) and the fault entry, caught in the CI run on
       commit 3618861 (in_range 0 at tt, ss and ff). With MTEST at eight tail
       units instead of four, ``signoff sim signoff/weaktel.toml trimshow --corner ff`` on a
       patched copy gave code 0000, in_range 0 and 70.1 MHz at ff, and in_range 0 on all 20
       mismatch samples there.
   * - R22
     - medium
     - At ss with 20 mismatch samples, seeds 7 and 9 needed code 1111, seed 9 only 0.5% inside
       the DAC's top, so the datasheet's three codes of room held only without mismatch.
     - The project row in_range_mismatch (20 samples at ss). The fix of the finding, a DAC range
       re-centred for at least two codes of room at ss and ff with mismatch, is not made yet.
     - Now: in_range_mismatch is met (1 on all 20 samples in the CI run on commit 3618861).
       With MTEST at four tail units (R27) the ss samples need codes 1010 to 1110, so one code of
       room is left above the highest; the two codes of the fix are not reached. No trim run
       with samples has been made at ff.
   * - R23
     - medium
     - The trim verify step reused the search's cached readings, so a first reading 3% high at
       code 1000 made the search return 0111 at -2.8% instead of 1000 at +0.1%.
     - ``trim::search`` measures the chosen code and both neighbours again after the search,
       chooses on those readings and reports them (``verify``), with deck names of their own.
     - Now: ``tests/trim.test`` search-5.1 (first reading of 1000 3% high, 1000 returned from
       the fresh reading) and the tests around it.
   * - R27
     - medium
     - ITEST and the tail sit in different cells, and MTEST was one 4/2 unit against the tail's
       eight, so their ratio had a sigma of 1.6% (300 samples, tt) and about 1 to 2% of ss parts
       would leave the UGBW window after trim.
     - MTEST is four tail units (W of 16 um, L of 2 um, four fingers), which carries no current
       in use since ITEST is tied to VSS there. The trim target is 22.48 uA, the same ratio to
       the code-1000 reading (22.56 uA at tt) as before. Placing MTEST beside the tail row needs
       the bias cell drawn, which it is not yet.
     - Now: the ugbw_spread_mismatch row with 20 samples at ss (70.2 to 72.8 MHz in the CI run
       on commit 3618861) and the in_range_mismatch row. The ratio's sigma was not estimated
       again with 300 samples.
   * - R28
     - low
     - The command benches included the extracted core and then ``spice/weaktel_core.spice``;
       only include order made the extracted copy the one simulated.
     - The bench header leaves out the project's SPICE of any cell that the sign-off netlist
       already defines, and a bench run with ``--extracted weaktel_core`` fails when the core in
       use is not the flat extracted one.
     - Now: ``tests/bench.test`` header-1.1 to header-4.4 and options-1.1 to options-2.2.
   * - R29
     - minor
     - The inner core nodesets were plain numbers, not expressions of VDD as every other nodeset.
     - One nodeset file for each netlist (``benches/nodesets_extracted.spice`` and
       ``benches/nodesets_schematic.spice``), each naming only nets of its netlist, so every
       core value is an expression of vdd or vcm_ref.
     - Now: ``tests/nodesets.test`` after ``make extract`` in CI (core-expressions,
       core-extracted, core-schematic, core-twins, core-not-shared).
   * - R30
     - low
     - Outside the range, at ff, 1.62 V and VCM_REF of 1.15 V, the loop gain is 54.3 dB.
     - The datasheet states it, with the run that gave it.
     - Now: the datasheet's operating conditions (56.8, 54.3 and 50.3 dB at VCM_REF of 1.1,
       1.15 and 1.2 V from ``signoff sim signoff/weaktel.toml loopgain --corner ff --at vdd=1.62
       --at vcm_ref=1.1,1.15,1.2 --samples 0`` on commit 3618861). No row holds it, since the
       range ends at 1.1 V.
   * - R31
     - low
     - ``tcl/crossings.tcl`` carried its own TOML reader and a parser of signoff's console
       output, where ``signoff sim`` already writes its values and verdicts in
       ``spec/values.csv`` and ``spec/table.md``.
     - The crossings record reads those two files and the benches' own output in the run
       folders; the TOML reader and the console parser are gone.
     - Now: ``tests/crossings.test`` and the record of ``make crossings``
       (``doc/crossings.md``).
