WEAKTEL design review
=====================

The plan was reviewed before design work by reviewers who had only the specification, the locked
limits and the plan, and each finding came with a worked failing case. A second reading of the
plan added cases S1 and S2, the review of the first cut added R10 to R15, the review of the first
release added R16 to R36, and the review of the mismatch work added R37 to R41. The table gives
each finding with the fix that the design carries and the test or run that covers it now. The
whole macro is now drawn, and every row of ``signoff/weaktel.toml`` runs on it extracted as one
cell. Rows R24 to R29 and R35 name the runs on commit 1f1a80e that cover them: ``signoff run`` on
``signoff/weaktel_macro.toml`` and on ``signoff/weaktel.toml``, and ``make extract``. The figures
in the other rows are from the run ``signoff run signoff/weaktel.toml`` on commit 7276e4b in the
working tree, before the bias cells were drawn, with the core extracted and the bias cells from
their schematics, unless another run is named; the run on 1f1a80e met the same rows, with the
figures that the README gives. ``make headroom`` and ``make cmerr-nominal`` were run on 7276e4b,
and ``make crossings`` on 4e990c2 (the circuits and layout of 1f1a80e).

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
     - Now: the pm row at tt, ss and ff on the extracted core (78.7 degrees worst). loopgain
       prints where the phase passes -135 and -150 degrees (f135_mhz 306 MHz or more, at ss).
   * - R2
     - serious
     - Loads sized for 30% of the noise need 0.3 V of saturation voltage in a 0.2 V stack, so at
       ss they fall into triode and the loop gain drops to 46 to 53 dB.
     - Loads near gm/Id 12 at ss and 0 C. The VB_CP stack holds them at about 0.19 V of VSD at
       ss, and the PMOS cascodes have L of 1 um so the PMOS side keeps its output resistance.
     - Now: the dc_gain row on the extracted core (62.2 dB worst), the rows dc_gain_low_supply
       and dc_gain_high_supply at 1.62 and 1.98 V with VCM_REF 0.9 and 1.1 V (58.8 dB worst,
       ff, 1.62 V, 1.1 V), ``make headroom`` at tt, ss and ff (PMOS side margin 83 mV or more),
       and the crossings run (PMOS side margin 71.9 mV or more at every crossing).
   * - R3
     - serious
     - An uncascoded CMFB diode at 0.7 to 1.2 V of VSD copies 10 to 16% more than the loads and
       gives 21 to 41 mV of systematic CM error.
     - Diode cascoded on VB_CP, a matching dummy on the OUT-side drains, L of 1 um in the
       mirrors.
     - Now: the cm_err row on the extracted core, 20 samples at each corner (25.1 mV worst, at
       ff), and ``make cmerr-nominal`` without mismatch (4.6 mV worst, at ff). The diode
       cascode stays in saturation at every corner and VCM_REF (``make headroom``, 10.7 mV or
       more, at ff and VCM_REF 0.9 V) and at every crossing of ``make crossings`` on 4e990c2,
       the drawn macro (1.1 mV or more, at fast_rc_high and VCM_REF 0.9 V, where the CM loop
       keeps 79.4 degrees). On 7276e4b that case gave -0.7 mV.
   * - R4
     - serious
     - With pfet_01v8 the CTRL node sits so low at ss, 1.62 V and 0 C that the sense devices
       leave saturation over the VCM_REF range.
     - Loads, cascodes and the CMFB diode in pfet_01v8_lvt, and CTRL and the sense devices in
       the headroom stack.
     - Now: ``make headroom`` at ss prints the CTRL margin (406 mV or more) and the sense
       source margin (130 mV at VCM_REF 0.9 V, the least), and the crossings run at VCM_REF 0.9
       and 1.1 V (``doc/crossings.md``) gives 102.8 mV or more on the sense sources at every
       crossing.
   * - R5
     - serious
     - A kit MIM load moves by about 12% with the capacitor corners, which the current trim cannot
       see, so the trimmed UGBW leaves 69 to 81 MHz at ss and ff.
     - The load is an exact 0.5 pF bench capacitor per side.
     - Now: the ugbw_spread row at tt, ss and ff (72.6 to 76.0 MHz) and ugbw_spread_mismatch
       with 20 samples at ss and ff (71.3 to 77.8 MHz). The CM loop's leads are kit MIMs on the
       outputs, now 39 fF each against 168 fF in the first release, so little of this case is
       left.
   * - R6
     - serious
     - At ff the output CM is in its band before VDD reaches 90%, so a measure started there
       finds nothing or a negative time.
     - startup_us is the last band entry less the 90% time, at least zero, over a run that goes
       on 31 us past the 90% point. No value only when the CM is outside the band at the end.
     - Now: the startup row at tt, ss and ff (0 us at tt and ff, 0.82 us at ss) and the
       start-up tests of the measurement in the tcltest suite.
   * - R7
     - serious
     - Once the core is drawn, a CMFB fault patched into the schematic alone leaves the extracted
       core clean.
     - The CMFB mirror-ratio fault patches the schematic and the layout script together.
     - Now: the cmfb_ratio fault, a patch of the CMFB schematic and the layout script together.
       LVS stays clean and cm_err fails (117 to 213 mV) on the extracted core. Its second
       entry, cmfb_ratio_model, fails the model's CM-error row model_cm_err (153 to 189 mV),
       because the model reads its CM error from the faulty netlist.
   * - R8
     - serious
     - The trim absorbs a weight slip inside the DAC, and a search that fails on an
       out-of-range target is a crash rather than a catch.
     - The planted fault doubles the ITEST mirror, so the search pins at 0000. The procedure
       returns the end code and ``in_range = 0``.
     - Now: tcltest cases for targets above and below the range, and the itest_mirror fault,
       which pins the search at 0000 and fails ugbw_spread (51.9 MHz at ss).
   * - R9
     - minor
     - A code searched at one supply and used at another loses current through the DAC's output
       resistance.
     - The DAC has a shared cascode (MDC). The search runs at 27 C and 1.8 V, which replaces the
       plan's search at the corner's own supply (case S1), and trimshow prints ITEST at 1.62 and
       1.98 V.
     - Now: the ugbw_spread row and the project's rows itest_supply_low and itest_supply_high
       (shift of 0.11% or less at each corner) and the datasheet's trim section.
   * - S1
     - serious
     - A part trimmed once at 1.8 V is used from 1.62 to 1.98 V. A search at each corner's own
       supply raises the code at ss and hides the bias's supply dependence from ugbw_spread.
     - The search runs at 27 C and 1.8 V with the corner's process and resistors. The code is
       applied unchanged at the corner's supply and temperature in loopgain and trimshow.
     - Now: the ugbw and pm rows at ss (1.62 V, 0 C, with the 1.8 V code) and the
       itest_supply_low and itest_supply_high rows. The measured shift is at most 0.11%, so the
       case does not bite this bias, but the benches no longer depend on that.
   * - S2
     - serious
     - The start-up row checks only the output CM, which the CMFB holds even when the bias has
       stuck at a fraction of its current. A 10 us ramp can also kick a dead start-up branch.
     - The startup bench runs a ramped copy beside a copy started from nodesets and returns no
       value unless its supply current is within 10% of the reference (supply_mismatch_pct).
       A second bench repeats it with a 10 ms ramp.
     - Now: the startup row at tt, ss and ff, ``make startup-slow`` in CI (0 us at every
       corner), and the project row dip_recovery, a supply dip to 0.4 V and back at ss (0.31
       us). An earlier scratch run with the kick devices removed from the bias netlist gave 2.2
       nA on the 10 us ramp at tt, and the bench gave no value.
   * - R10
     - serious
     - The CMFB loop, broken at CTRL, crossed over near 18 MHz with 42 to 48 degrees, and the
       50 mV VCM_REF step overshot by 21 to 28%. The CTRL pole sat near the crossover.
     - A lead from each output to CTRL with the mirror ratio unchanged. Since R17 the phase
       comes mostly from a lower CM crossover (split-source degeneration), and the lead is 39
       fF a side.
     - Now: the project row cm_pm from the cmloop bench, a Tian probe in CTRL between the diode
       and the load gates on the leaf schematics with the extracted CTRL and output wiring
       added (70.4 degrees worst, at ff; 72.7 degrees worst, slow_rc_low at VCM_REF 1.1 V, in
       the crossings run), and the project row cm_overshoot on the extracted core (4.8% worst,
       at ff).
   * - R11
     - serious
     - Lowering the sense gm to slow the CM loop doubles the mismatch share of cm_err.
     - The sense pairs are degenerated (R17, R32) rather than made weaker, and the resistor was
       chosen from cm_err at ss with 20 samples first, then the lead for the phase.
     - Now: the cm_err row, 20 samples at each corner, after every CM loop change (25.1 mV
       worst on the extracted core, under the plan's 30 mV), and the cm_pm row.
   * - R12
     - serious
     - A series degeneration resistor in each sense source would push the CMFB tails into triode
       at VCM_REF of 0.9 V and move the output CM by 43 to 64 mV.
     - Degeneration only split-source: a res_high_po resistor between the two sources of each
       sense pair, each source on its own half tail, so no DC drop reaches the tail's headroom.
     - Now: ``make headroom`` at tt, ss and ff, VCM_REF 0.9 to 1.1 V, with the half-tail (sense
       source) margin at 130 mV or more, and the crossings run (102.8 mV or more).
   * - R13
     - serious
     - Extraction flattens the core, so xdut.xcore.xtele.tail becomes xdut.xcore.xtele_tail, and
       a nodeset on the old name no longer reaches the node.
     - Each netlist has its own nodeset file: ``benches/nodesets_extracted.spice`` names the
       flat nets and ``benches/nodesets_schematic.spice`` the hierarchical ones, with the same
       values, and the shared ``benches/nodesets.spice`` sets no core node. ngspice 45 stops with
       a syntax error on a missing node whose value is an expression, so each file names only
       nets of its own netlist, and every core value is an expression of vdd or vcm_ref.
     - Now: ``tests/nodesets.test``, run by ``make test`` after ``make extract`` in CI, fails
       when an extracted-file name is no net of ``build/extracted/weaktel_core.spice``, a
       schematic-file name no net of the leaf netlists, or the two files differ in their nodes
       or values. The bench header picks the file for the core in use (R28).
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
     - The tail row has end dummies, and the four half tails sit at mirrored places inside
       MTAIL.
     - Now: the layout script's tail row (DUMMY, three MTAIL, MTAO, four MTAIL, MTAR, one
       MTAIL, then its mirror image with MTBR and MTBO, DUMMY). LVS checks its connections, and
       no check or simulation judges the placement or stress.
   * - R16
     - serious
     - 148 uW against about 110 uW. The supply current (82.3 uA) was 43.1 uA of tail, 10.7 of
       CMFB tails, 17.5 in the bias cell and 11.1 in the cascode bias.
     - The beta multiplier, the VB_CP stack, the VB_CN feed and its replica at a quarter of the
       VBN unit, sunk by copies of M1, with the DAC at a gain of four (N0 of 24). The leads
       shrank (R17), so the tail is 16 unit fingers for 75 MHz.
     - Now: the power row (108.6 uW at tt) and the goal on it (at most 110 uW), both met. The
       startup row, ``make startup-slow`` and the dip_recovery row show the smaller bias still
       starts.
   * - R17
     - serious
     - Each 9 by 9 um lead (167 fF) loaded its output in the differential mode, and removing
       both raised the UGBW from 75.2 to 90.9 MHz at the same current.
     - Split-source degeneration of each sense pair, 200 um of res_high_po a pair in eight 25
       um segments, each source on its own 2/2 half tail, sense devices 12/1, and a 39 fF lead
       a side (4.25 by 4.25 um).
     - Now: cm_pm at tt, ss and ff (75.7, 80.6 and 70.4 degrees), cm_overshoot on the extracted
       core (4.8% worst), and cm_err with 20 samples at every corner (25.1 mV worst).
   * - R18
     - serious
     - The output CM moved by 10.8 mV at ±0.4 V differential and 55 mV at ±0.6 V, since each
       sense pair was 92% steered at 150 mV per side.
     - The degeneration of R17 widens the sense pairs' input range. The swing bench moved into
       the sign-off configuration.
     - Now: the project row swing, at least 450 mV on each side at tt, ss and ff with VCM_REF
       1.0 V (644, 576 and 476 mV), and the swing cases of the crossings run at VCM_REF 0.9 and
       1.1 V (245 to 504 mV, below 450 mV in six of the eight cases, listed in the pending
       list).
   * - R19
     - medium
     - Noise 18.0 nV/rtHz at 1 MHz, pair flicker 57.5% of the power.
     - A wider input pair only as far as the 110 uW goal holds: W of 60 um with the current
       raised 2% to keep 75 MHz.
     - Now: the noise stretch row (17.2 nV/rtHz, still missed) and the fourth recorded attempt
       in the failure notes. W of 72 um gave 16.4 nV/rtHz but needs about 113 uW.
   * - R20
     - serious
     - The loop-gain bench read one side of the Tian probe (v(outp) and i(vprobep)), which is
       right only for a perfectly symmetric netlist. With mismatch on (seeds 1 to 10, tt, code
       1000) it gave 39.2 to 50.3 dB or aborted, where half the difference of the two sides gives
       63.0 to 64.3 dB.
     - ``bench::loop_readout`` takes both probe readings as half the difference of the two
       sides, (v(outp) - v(outn))/2 and (i(vprobep) - i(vproben))/2.
     - Now: ``tests/bench.test`` (loop_readout-1.1 to 1.5 and 2.1 to 2.4) runs a loop of two
       transconductors with unequal halves (``tests/cases/loop_unequal.spice``) against its
       closed form, with and without a CM loop (R41), and shows the one-sided reading wrong in
       sign or far from it. The project row dc_gain_mismatch holds the loop gain with 10
       mismatch samples at ff, 1.62 V and VCM_REF 1.1 V (58.4 to 59.9 dB).
   * - R21
     - serious
     - With the ITEST mirror fault at ff the trim ends at code 0000 with in_range 0 and a trimmed
       UGBW of 70.1 MHz, which the ugbw_spread row passes. No row held in_range.
     - The project row in_range (at least 1) at every corner, and a second entry of the
       itest_mirror fault, itest_mirror_range, that this row must catch.
     - Now: the in_range row (1 at tt, ss and ff) and the fault entry itest_mirror_range,
       caught with in_range 0 at tt, ss and ff.
   * - R22
     - medium
     - At ss with 20 mismatch samples, seeds 7 and 9 needed code 1111, seed 9 only 0.5% inside
       the DAC's top, so the datasheet's three codes of room held only without mismatch.
     - The DAC range re-centred with the quarter-unit bias (N0 of 24) and MTEST of single
       fingers, and the project row in_range_mismatch with 20 samples at ss and ff.
     - Now: in_range_mismatch, 20 samples at ss and at ff, is 1 on every sample. The ss samples
       need codes 1011 to 1101 and the ff samples 0011 to 0100, so two codes of room are left
       above ss and three below ff.
   * - R23
     - medium
     - The trim verify step reused the search's cached readings, so a first reading 3% high at
       code 1000 made the search return 0111 at -2.8% instead of 1000 at +0.1%.
     - ``trim::search`` measures the chosen code and both neighbours again after the search,
       chooses on those readings and reports them (``verify``), with deck names of their own.
     - Now: ``tests/trim.test`` search-5.1 (first reading of 1000 3% high, 1000 returned from
       the fresh reading) and the tests around it.
   * - R24
     - serious
     - Tap stripes and ring sides reached their supply only through local interconnect, about
       1.4 kohm from the top P+ stripe to VSS metal.
     - Contacts and metal 1 along every stripe and ring side, joined to the rails' metal 1, in
       the core and in both bias cells (the shared ``tap_stripe`` and ``ring_sides`` of
       ``layout/draw.tcl``).
     - Now: the layout scripts and the macro's picture, and DRC (both decks) and LVS of
       ``signoff run signoff/weaktel_macro.toml``. No check measures the tap resistance.
   * - R25
     - medium
     - Extracted couplings differed between the halves: OUTP to VCM_REF 1.77 fF against 0.05
       fF, PP to VDD 27.3 against 24.8 fF.
     - PMOS rows as a swapped mirror, split tracks that hold both halves of a pair on one line,
       and the static tracks across both halves. In the macro the bias routes enter on the
       left, and the VB_CN and VB_CP tracks each get a stub on the right that crosses the OUTN
       and INN pin routes as the left side crosses OUTP and INP.
     - Now: ``tools/halves.tcl`` on the extracted macro, which fails above 3%, and its table in
       the README and datasheet (PP/PN 1.97%, INP/INN 1.11%, OUTP/OUTN 1.02%).
   * - R26
     - serious
     - The core cannot be placed: no LEF, no boundary layer, 0.2 um pins, and the OUTP and OUTN
       columns outermost against the script's comment.
     - The supply columns sit outside OUTP and OUTN. ``layout/weaktel.tcl`` draws the macro
       with its boundary (FIXED_BBOX, GDS 235/4), full-width VDD and VSS rails on the top and
       bottom edges, pins of 1 um or more on the boundary, and the LEF.
     - Now: the lef check of ``signoff run signoff/weaktel_macro.toml`` (3 of 3 items), with
       DRC, LVS and the buffer row on the extracted macro.
   * - R27
     - medium
     - ITEST and the tail sit in different cells, and MTEST was one 4/2 unit against the tail's
       eight, so their ratio had a sigma of 1.6% (300 samples, tt) and about 1 to 2% of ss parts
       would leave the UGBW window after trim.
     - MTEST is four tail units drawn as eight single 2/2 fingers, the tail's own unit, in the
       bias cell's top row, which the macro places under the core's tail row. ITEST carries no
       current in use. The trim reads ITEST from the whole macro.
     - Now: the project row itest_tracking, ITEST over the sum of the tail fingers' currents
       with 100 fixed-seed samples at tt on the extracted macro: sigma/mean 0.96% (at most 1%).
       ugbw_spread_mismatch (70.4 to 76.2 MHz) and in_range_mismatch with 20 samples at ss
       and ff.
   * - R28
     - low
     - The command benches included the extracted core and then ``spice/weaktel_core.spice``;
       only include order made the extracted copy the one simulated.
     - The bench header leaves out the project's SPICE of any cell that the sign-off netlist
       already defines, and all of it once the netlist holds the macro; a bench run with
       ``--extracted weaktel`` fails when the macro in use is not the flat extracted one.
     - Now: ``tests/bench.test`` header-1.1 to header-5.3 and options-1.1 to options-2.2.
   * - R29
     - minor
     - The inner core nodesets were plain numbers, not expressions of VDD as every other nodeset.
     - One nodeset file for each netlist: the core's two and ``benches/nodesets_macro.spice``
       for the flat macro, which the Tcl command benches include. The plain decks' names are
       renamed by signoff for the macro at the deck's top level.
     - Now: ``tests/nodesets.test`` after ``make extract`` in CI (core-expressions,
       core-extracted, core-schematic, core-twins, core-not-shared, macro-expressions,
       macro-extracted, macro-renamed, macro-twins).
   * - R30
     - low
     - Outside the range, at ff, 1.62 V and VCM_REF of 1.15 V, the loop gain is 54.3 dB.
     - The datasheet states it, with the run that gave it.
     - Now: the datasheet's operating conditions (58.8, 55.1 and 49.8 dB at VCM_REF of 1.1,
       1.15 and 1.2 V from ``signoff sim signoff/weaktel.toml loopgain --corner ff --at
       vdd=1.62 --at vcm_ref=1.1,1.15,1.2 --samples 0`` on commit 7276e4b). No row holds it,
       since the range ends at 1.1 V.
   * - R31
     - low
     - ``tcl/crossings.tcl`` carried its own TOML reader and a parser of signoff's console
       output, where ``signoff sim`` already writes its values and verdicts in
       ``spec/values.csv`` and ``spec/table.md``.
     - The crossings record copies each run's ``spec/table.md`` and console output under its
       case, so the TOML reader, the console parser and the record's own checks are gone.
     - Now: ``tests/records.test`` (crossings-1.1 to crossings-2.2) and the record of ``make
       crossings`` (``doc/crossings.md``).
   * - R32
     - serious
     - With 200 um of split-source degeneration the CM loop gain fell from 35.7 to 25.3 dB, and
       the worst of 20 cm_err samples was 32 to 38 mV, above the plan's 30 mV.
     - The resistor chosen from cm_err at ss with 20 samples first (100 um gave 25.5 mV), then
       the lead for the phase. The final 200 um with wider 12/1 sense devices and a 39 fF lead
       keeps both.
     - Now: cm_err with 20 samples at tt, ss and ff (23.1, 23.5 and 25.1 mV worst) and the
       cm_pm row (70.4 degrees worst).
   * - R33
     - serious
     - Half and quarter units could not be copied from the 4/2 finger: a 2/2 half tail put the
       CM 35 mV off, and a quarter copy carried 0.19 to 0.35 of a unit.
     - Every VBN copy from one 2/2 finger (tail 16, VBN diode 2, MTEST 8, one per half tail),
       each a single-finger device, and the quarter branches sunk by copies of M1.
     - Now: ``make cmerr-nominal`` (4.6 mV worst, at ff), ``make headroom`` at tt, ss and ff
       (every margin positive, 10.7 mV least) and the crossings run on 4e990c2 (every margin
       70.6 mV or more but the CMFB diode cascode, 1.1 mV at fast_rc_high and 18.0 mV at
       fast_hot_1v62, both at VCM_REF 0.9 V).
   * - R34
     - serious
     - At ff, +450 mV left the low-side NMOS cascode in triode because VB_CN left the input
       pair 224 mV to spare; at ss with VCM_REF 0.9 V the degeneration's i·R took a half tail
       out of saturation.
     - VB_CN from a cascode replica on a PTAT drop, lower at ff (pair margin about 180 mV).
       Sense devices of 12/1 leave the half tails room for the i·R drop.
     - Now: the swing row at tt, ss and ff (476 mV least, at ff), and the swing cases of the
       crossings run at VCM_REF 0.9 and 1.1 V (245 to 504 mV, below 450 mV in six of the eight
       cases, listed in the pending list).
   * - R35
     - serious
     - The plan kept metal 4 free in the LEF, but the lead's top plate and its CTRL strap are
       on metal 4.
     - Obstructions over metals 1 to 4 across the whole macro: Magic's ``lef write -hide`` and
       metal 4's obstruction layer painted over the macro. The chip routes over it on metal 5.
     - Now: ``build/lef/weaktel.lef`` and the lef check of ``signoff run
       signoff/weaktel_macro.toml``; the README's pin section says what the chip may route
       over the macro.
   * - R36
     - medium
     - The 36 uA tail of the budget was the no-lead figure, and the wider input pair with every
       unit-tied branch came to 107 to 119 uW.
     - The pair is widened only as far as the 110 uW goal holds (R19), and the tail re-centred
       for 75 MHz on the extracted core.
     - Now: the power row and its goal (108.6 uW), the ugbw_spread row at tt (73.9 MHz at code
       0111, the step below 75 MHz) and the noise stretch row.
   * - R37
     - serious
     - The loop-gain row with mismatch ran at ss with 7.6 dB in hand, while ff at 1.62 V and
       VCM_REF 1.1 V gave 56.25 to 57.59 dB over 10 samples with no row on it.
     - The samples moved to ff at 1.62 V and VCM_REF 1.1 V, with the reason stated from the
       figures.
     - Now: dc_gain_mismatch, 10 samples at ff, 1.62 V, VCM_REF 1.1 V (58.4 to 59.9 dB).
   * - R38
     - medium
     - The UGBW window with mismatch was held at ss only, while ff came within 1.1 MHz of 81.
     - ugbw_spread_mismatch and in_range_mismatch with 20 samples at ss and at ff.
     - Now: both rows at ss and ff (71.3 to 74.6 MHz at ss, 74.7 to 77.8 MHz at ff, in_range 1
       on every sample).
   * - R39
     - low
     - The verify step re-simulates the same deck and seed, so its readings equal the search's,
       and the README's claim held for a tester's noisy reading only.
     - The README and the datasheet state the verify as the tester's procedure against one
       noisy reading of the final code or its neighbours, and no more.
     - Now: the README's and the datasheet's trim sections, and ``tests/trim.test`` with its
       noisy mock.
   * - R40
     - low
     - The documents cited the CI run on commit 3618861, which is not in the history.
     - Every cited run is on a commit of main, and the records are written again by their
       generators.
     - Now: the README, this table and the datasheet cite runs on 7276e4b, and the records and
       plots were written by their make targets on that commit (each record names its commit).
   * - R41
     - low
     - The unequal-loop test case had no CM loop, so it could not show the CM loop closed under
       mismatch.
     - ``tests/cases/loop_unequal.spice`` has a CM feedback path with unequal gains in each
       half, and the test carries its closed form.
     - Now: ``tests/bench.test`` loop_readout-2.1 to 2.4: the differential readout meets the
       closed form with either half stronger, the CM coupling moves the loop gain by more than
       0.5 dB, and one side alone misses it.
