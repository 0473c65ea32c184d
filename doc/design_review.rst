Design review
=============

The plan was reviewed before any circuit existed. Each finding is a concrete failing case worked through the plan, and the table keeps it with its fix and the test or run that covers it. A second reading of the plan and the specification gave two more cases, S1 and S2, and each was then checked by a short simulation. The first cut was then reviewed on its netlists and runs (C1 to C6), and the plan that changed after it (temperature tracking, layout of the core, the model) was reviewed again (D1 to D6). The design with every row met was reviewed again on a clean clone, with probe decks on the extracted core and mutations of the measurement code (E1 to E8), and the plan for drawing the DAC and converter and cutting power was read apart from it (G1 to G5). The design with the core, DAC and converter drawn was run on a clean clone and probed again, code by code against the model and with the converter driven by the drawn core (H1 to H9), and the plan for the counter, the macro and the port was read apart from it (J1 to J5, of which J5 bears on the present design).

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A 200 mV differential clock at an input-stage gain of 2 needs 113 mV at the source once coupling loss is counted, over the 110 mV limit.
     - Loaded gain of 2.8 or more at 2.45 GHz at every corner and coupling of 0.9 or more, each a budget of its own.
     - Rows sensitivity_by4 and sensitivity_by5 at four corners. The sensitivity deck prints the loaded gain (clock_gain) and the coupling (coupling) at each corner.
   * - R2
     - high
     - A clock common-mode window fixed in volts cannot hold, since the drop follows the res_high_po corner. At ss_hot the latch tails would be left under 0.1 V.
     - The clock common mode is set as a drop below vdd of 0.5 to 0.6 V at nominal resistance, 300 mV or more below the data common mode. Tail VDS is budgeted at 150 mV at both slow corners.
     - The sensitivity deck prints clock_cm_drop, data_cm_margin and tail_vds at every corner.
   * - R3
     - high
     - A ripple chain counting down enters 63 through all six stages, past one pclk period at ss_cold, so S is never loaded.
     - The chain counts up and enters 63 from 62 through stage 1 alone.
     - Row divide_271 at ss_cold, and channels_typical.
   * - R4
     - medium
     - Synchroniser and settling cycles made each failing code cost 36 cycles, over 600 in the worst case.
     - i_tail settles within 50 ns. The next window starts one cycle after the step, so a failing code costs 35 cycles and the worst case is 596.
     - The logic check (make logic-check) sweeps the first passing code over 0, 7, 14 and 15, with a no-pass case and a pass-then-fail case, each against 600 cycles. The longest search is 564 cycles, for no pass or a first pass at code 15, since a pass at code 15 ends the search as a fail. Row calibration_cycles.
   * - R5
     - medium
     - A pair with one PMOS mirror cannot pull pclk below its tail node, so at ff_cold pclk need not cross the inverter threshold.
     - Three-mirror comparator with a rail-to-rail output.
     - Rows divide_256 and divide_271 at ff_cold.
   * - R6
     - medium
     - One code of margin is 3.6 to 7 % of tail current, while the need moves by several codes from -40 to 125 C.
     - The crossed run below (S1) is a binding row of the project's own configuration.
     - Rows calibration_drift_cold_to_hot and calibration_drift_hot_to_cold (bench drift), see S1.
   * - R7
     - medium
     - A linear code search in every deck makes CI take about 37 minutes.
     - Bench calibration by bisection over four transients.
     - The wall time of .ci/run, given in the README.
   * - R8
     - low
     - The hand-over stepped the code, dropped hold4 and raised done on one edge, so divide-by-5 cycles ran at an unsettled current.
     - hold4 falls and done rises two cycles after the final step. fail is also raised for a first pass at code 15, and hold4 is low after fail.
     - The logic check cases for success at codes 0, 7 and 15 and for no pass.
   * - R9
     - low
     - MC timing and swallow order were stated one edge off.
     - Only the FF3 sample at the edge where Q2 falls sets the modulus, and the MC set at one pclk edge acts at the next.
     - channels_typical, and divide_271 at ss_cold.
   * - S1
     - high
     - A slow die calibrated at -40 C and 1.98 V can stop dividing once it reaches 125 C at 1.62 V, because the code stays frozen. Every row recalibrates at its own corner, so none of them shows it.
     - The crossed run calibrates at one end of the range and divides at the other, in both directions, for each process. The case holds: calibrated cold, the core takes code 2 or 3, and hot it needs code 10 or 11, a 1.6:1 change that one code of margin cannot cover. Calibrated hot, it divides cold. No fix is built yet, and the row stays open.
     - Rows calibration_drift_cold_to_hot (not met) and calibration_drift_hot_to_cold (met) of the project configuration (bench drift) at tt, ss_hot and ff_cold.
   * - S2
     - high
     - If a reset between bisection transients drew the mismatch again, each transient of one sample would simulate another die, and the code would belong to none of them.
     - The case does not occur under the sign-off tool, which writes each sample's seed into the deck's options, so every reset draws the same die again. The mismatch deck still reads the threshold shift of one prescaler device in every transient and prints no figure where it moves.
     - Rows mismatch_by4 and mismatch_by5 (20 samples, no draw moved). The project's tests check that a moved draw is flagged.

First cut
---------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - A die calibrated at -40 C and 1.98 V stops dividing 2.7 GHz at 125 C and 1.62 V at every process, because the need rises about 1.6 times with temperature and the code is frozen.
     - A share of the DAC unit current rises with temperature, and the search runs with a share of i_tail switched off (calibration derate), so the released current covers the supply term.
     - The drift bench calibrates at each of the four ends of the temperature and supply range and divides by 4 and by 5 at the other three. Its twelve rows bind at tt, ss_hot and ff_cold, and run at the passive crossings in make crossings.
   * - C2
     - medium
     - FF3's mc_n input hung on four latch loads in series, and kickback from the reference-side input device brought its low level within 17 mV of vref at tt while dividing by 5.
     - The shifter drives mc_n from one latch load with two latch tails, so mc_n low is 1.5 swings below vref, and a 100 fF MIM capacitor holds the kickback under 20 mV.
     - Row mc_margin of the core configuration (bench core, every corner, on the extracted core): the smaller of vref less the highest mc_n while mc is high and the lowest mc_n less vref while mc is low, 60 mV or more.
   * - C3
     - medium
     - The sensitivity search never simulated its fail end, so a figure one step above it was a bound, not a least amplitude.
     - The search simulates both ends, and moves the fail end down by halves (up to three times) until a failure is seen. With no failure it prints no figure.
     - The sensitivity deck prints by4_fail_mv and by5_fail_mv, the failing amplitude beside each figure. The fmax deck moves its fail end up by a quarter the same way.
   * - C4
     - low
     - At the calibrated code the core stops dividing 0.5 GHz at ff_cold even at 300 mV, and 3.0 GHz at ss_hot. Neither is in the specification, but an integrator needs the window.
     - The datasheet states the frequency window at 200 mV with a curve of least amplitude against frequency at three corners.
     - The least-amplitude curve of the datasheet, drawn by make plots at tt, ss_hot and ff_cold from 0.5 to 3.5 GHz, with the window at 200 mV stated beside it.
   * - C5
     - low
     - The reference clock port is the escaped identifier ``\ref``, which flow scripts and constraints have to quote.
     - A plain port name.
     - The port is ref_clk in rtl/calibration.sv and every bench, and the logic_flow constraints name it unquoted.
   * - C6
     - medium
     - The calibrated code at ss_hot was 12 of 15 on the schematic, and extraction or a crossing could push the need past the top code.
     - The DAC range is re-centred so that the calibrated code stays two codes or more below 15.
     - The calibrated code printed by every bench on the extracted core at each corner, by the drift bench at the four ends, and by make crossings.

Changed plan
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - A window for the temperature ratio taken from one pair of ends fails the other direction: ff calibrated at 125 C would get 43.4 uA at -40 C against a need of 45 uA.
     - The window is bound by every pair of ends, every supply and every process.
     - The drift bench at all four ends, both ways, at tt, ss_hot and ff_cold, and at the passive crossings.
   * - D2
     - high
     - A supply change after calibration (15 % in need at ss, 125 C) exceeds one code step whatever the temperature ratio is.
     - Calibration derate: hold4 switches a share of i_tail off while the search runs.
     - The drift rows between the two supplies at one temperature. The bias deck prints the derate.
   * - D3
     - medium
     - The plan's 7 % step did not match the DAC, whose step is 1 / (B + code) of the current.
     - The step is stated at the highest selectable code, and the base is sized for it.
     - The bias deck prints the step at the highest selectable code.
   * - D4
     - medium
     - A circuit fault that slows every latch alike moves the model and the transistors together, so no model row would catch it.
     - The model is fitted at codes at least two away from the calibrated code (three where the range allows), and the model fault breaks what the model assumes of the circuit.
     - The fault tests/faults/dac_bits_swapped.patch swaps the weights of DAC bits 2 and 3. With fit codes five and two below the calibrated code and three above it, model_agreement was missed at every corner (13 to 19 % on a patched copy) while the DAC was a schematic. With the DAC drawn and the drawing patched too, the clean-clone run of commit f98e8cd missed it at tt, ss_hot and ss_cold (14.4 to 17.0 %) but fitted no model at ff_cold, where no code from 0 to 2 divided 1.5 GHz, so signoff did not count the fault as caught. The fit now tries the codes above the high fit code where none below the middle one divides 1.5 GHz, and in the clean-clone run of commit ceb7e81 model_agreement under the fault was 15.54, 14.37, 16.96 and 30.41 % at tt, ss_hot, ss_cold and ff_cold (fit at codes 3, 8 and 9 at ff_cold), and signoff counted the fault as caught.
   * - D5
     - medium
     - A logic bench run on each corner's parameters has no corner and no order after the model bench.
     - search_cycles comes from the calibration bench on the model, and the logic bench is corner-free on parameter sets in tests/cases.
     - Row calibration_cycles from the calibration bench, which fits the model at each corner and runs the logic on it, and row logic_bench, which runs the logic on the model with the parameter sets in tests/cases.
   * - D6
     - low
     - One latch cell placed six times cannot match both the plain latch and the merged latch.
     - Two latch cells of one outline, pin order and output wiring.
     - LVS of the core in the core configuration.

Signed-off design
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The model's failing prescaler ran free at one rate measured with no input. At tt that rate gave 133.6 counts a window against a target of 134 to 136, so the logic on the model passed single windows at failing codes, which the transistors never do. With 2.7 GHz at 200 mV applied, held and derated, failing codes divide by 5, mix 4 and 5, or stop.
     - The model's failing rate is measured on the core with the input applied, held and derated, at the two codes below the lowest passing one, and the lower code stands for every code below. A run that sees no edge gives no figure unless its output stands still over the whole window.
     - Row calibration_failing_margin (calibration bench, every corner), 3 counts or more outside target plus or minus 1. calibration_cycles from the model fitted that way. The make test cases on the failing rate (a steady train, a train that starts or stops, no edge, a probe at one rail) and on the fit's failing rate at the two codes. Row calibration_code_agrees (calibration bench, every corner), which the model's derate, fitted from a held, derated search at the high fit code, brought to 1 at ss_cold as well as at the other three corners in the clean-clone run of commit ceb7e81, with make test cases on the derate's solve.
   * - E2
     - high
     - Five mutations of the measurement code on a copy left make test passing: gamma's sign in the fit, a margin of two codes in the bench calibration, the edge search reporting its failing end, the failing rate doubled, and the amplitude search reporting its failing point.
     - Known-answer tests of the fit codes at both ends of the range, the fit solve on synthetic points, the failing rate, the code bisection, the amplitude search and the edge search on a stub with a known boundary, in both orders, with missing and garbled inputs.
     - make test. Each of the five mutations, applied to a copy of the project, fails it: 4, 6, 8, 6 and 7 of the 138 tests in the order above on commit f98e8cd, and 5, 11, 9, 6 and 7 of the 154 tests on commit 0c0aa39, where the margin of two codes also stops the fit tests that follow. Two mutations of the fit added with that commit fail it too: the derate taken as the kept share of the units (5 tests) and the low fit codes without those above the high one (4 tests).
   * - E3
     - medium
     - divide_256 and divide_271 passed on one output period, because a missing period was only echoed.
     - A period that the run does not close is printed as zero input periods less the expected count, which fails the row.
     - The make test cases on output_periods.ctl with one, none and a channel period not closed.
   * - E4
     - medium
     - The model accepted a parameter file without gamma and used 0.
     - gamma is a required parameter.
     - The refusal case tests/cases/model_no_gamma.params in make test.
   * - E5
     - medium
     - At ff, 125 C and 1.62 V with low passives the input stage's loaded gain fell to about 2.0, and 20 fixed seeds needed up to 103.75 mV by 5. This crossing ran only outside CI.
     - Rows of the project's own at that crossing with 20 fixed-seed samples. i_fixed comes from a copy of the DAC's flat Widlar stage, so it scales as the inverse of the res_high_po loads and gm times R holds over the passive corner.
     - Rows sensitivity_hot_fast_by4 and sensitivity_hot_fast_by5, every sample.
   * - E6
     - low
     - Power at tt was 8.83 mW, of which the MC shifter drew 1.06 mW and the converter 1.43 mW.
     - The shifter at a quarter of its tail with a pfet pull-up on mc_n, and the converter at half its standing current.
     - Row supply_power, with the split by block printed by the power bench (core_mw, shift_mw, conv_mw, dac_mw, count_mw).
   * - E7
     - low
     - The bench calibration never simulated code 15, the README and datasheet named no commit or date for their figures, and the layout fault's header claimed a DRC result that its run does not check.
     - Code 15 is simulated where the search reaches it, the documents name the commit and date of their run, and the header states only that LVS of the drawn core fails.
     - The make test cases of the code bisection, the README and datasheet, and tests/faults/latch_tail_via.patch.
   * - E8
     - low
     - The input-stage fragment printed the sum of the two clocks as clock_cm, twice the common mode.
     - clock_cm is the mean of the two clocks.
     - benches/lib/input_stage.ctl and the clock_cm figure of the sensitivity bench, 0.50 to 0.58 V below the supply in the clean-clone run of commit f98e8cd.

Plan for the drawn DAC and converter
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - medium
     - The MC loop has 1.1 ns at 2.7 GHz for FF2, the converter and FF3's setup, and cutting the converter's and the shifter's current could each add a few hundred ps that only divide_271 at ss_cold would see.
     - Print the converter's delay and the shifter's at every corner, extracted, before and after the cut, and restate the loop from them.
     - Row conv_delay_ps of the converter's configuration, the shifter delay of the core bench (shift_delay_ps), mc_loop_ps of the divider bench, and divide_271 at ss_cold.
   * - G2
     - medium
     - While hold4 is high the prescaler's swing is about 0.8 of the released one, and a converter with less current was benched only at released swings. FF3's mc_n high level with a larger shifter load keeps half the held swing less a larger kick.
     - The converter's row runs at the least held swing at the lowest passing code, and mc_margin takes its high level held at that code and its low level released, both at 2.7 GHz and 200 mV.
     - Row conv_duty_pct of the converter's configuration, and mc_margin in the core configuration, every corner.
   * - G3
     - low
     - hold4's fall releases MC and the derate unit on one edge, and only a code step's settling had been measured, on the schematic.
     - The DAC's own configuration measures i_tail's settling after each code step, the 7 to 8 carry included, and after hold4 falls.
     - Row dac_settling of the DAC's configuration, within 1 % in 50 ns at every corner, on the extraction.
   * - G4
     - medium
     - The drift rows run without mismatch and the mismatch rows at one temperature, so a die whose temperature ratio r is moved by mismatch in the Widlar stage would be seen by no row.
     - The Widlar devices are drawn with their centroid on the reference diode's, and r is judged over 20 fixed seeds against the window common to the three processes.
     - Row dac_temperature_ratio of the DAC's configuration, 1.40 to 1.73 in every sample, on the extraction.
   * - G5
     - medium
     - E1 to E4 repair rows of the specification itself (calibration_cycles, calibration_divides and the divide rows), not work beyond it.
     - E1 to E4 come first, ahead of the power and layout work.
     - As E1 to E4.

Divider with three blocks drawn
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - At ff_cold the search decides below every fit point of the model. Held and derated at 200 mV the transistors divide code 4 up to 2.381 GHz against the model's 2.695 GHz, because the latch stops holding its state at low tail current.
     - The fit adds held, derated searches at the code below the lowest passing one and at the high fit code, and the model has a knee, 1 - (floor / units)^20, whose floor is solved from the first of them. The fit stops where the decision lies below its lowest fit point.
     - Row model_agreement_codes at every corner, and known-answer tests of the knee fit on synthetic points (four floors recovered, a floor above the lowest fit point refused) and of the decision check in both directions.
   * - H2
     - high
     - model_agreement compares only the released highest frequency at the calibrated code, between two fit codes and on the fit's own search grid, so it cannot see the decision's error.
     - Row model_agreement_codes: the held, derated highest frequency of the model against the transistors at the lowest passing code, the calibrated code and the highest code that is no fit code, each from a bracket of 0.5 % started off the model's figure, 5 % or less.
     - Row model_agreement_codes at every corner, each code's error printed by the model_fmax bench.
   * - H3
     - medium
     - The model had no low edge and divided 0.1 GHz at every code.
     - A lowest divide frequency, a power of the units through the low edges at the knee code (held, derated) and the middle fit code (released). A code whose band is empty divides nothing.
     - Known-answer tests of the low-edge law in both orders and of the model's bands. The model_fmax bench prints the frequency window at 200 mV at the calibrated code from the model and from the transistors, given in the datasheet.
   * - H4
     - medium
     - calibration_code_agrees held at ff_cold by 0.17 % of the model's figure.
     - Covered by the fit through the decision. The calibration bench prints the model's held, derated margin to 2.7 GHz at the lowest passing code and at the code below it.
     - model_margin_passing_pct and model_margin_below_pct of the calibration bench at every corner, and row calibration_code_agrees.
   * - H5
     - low
     - Below its low failing code the model ran at one failing rate while the core stood still there, and no case started the search with a stopped prescaler.
     - A failing rate for each code below the lowest passing one, each from a 250 ns transient with the input applied, 0 where the output stands still over the 200 ns window.
     - Known-answer tests of the table and its refusals. Logic bench case stopped_low_codes, which starts with the prescaler standing still at codes 0 to 2.
   * - H6
     - high
     - Driven by the drawn core at ss_cold, held and derated at its lowest passing code, the drawn converter's pclk duty was 66.4 %, against its bench's 56.7 %.
     - The converter's output mirrors are 1:2 with an lvt nmos mirror, and its first inverter has an lvt pfet, so its trip point follows the middle of cmp.
     - Rows conv_duty_held and conv_duty_released of the divider's configuration at every corner, and their crossing rows at ff, 125 C, 1.62 V with low passives and at ss, -40 C, 1.98 V with high passives.
   * - H7
     - high
     - The converter's bench drove it from a table of swings copied from one core run, stale and wrong at any crossing.
     - The table is gone. benches/conv_duty.sp finds its own lowest passing code by the bench rule's bisection and drives the converter from the drawn core, held and derated there and released at the calibrated code, into the counters' five clock stages.
     - The same rows, and rows conv_duty_pct, conv_duty_released_pct and conv_delay_ps of the converter's configuration on the same deck.
   * - H8
     - low
     - The DAC's temperature ratio under mismatch was judged at tt alone.
     - Rows at ss_hot and ff_cold with 20 fixed-seed samples each.
     - Rows dac_temperature_ratio_ss_hot and dac_temperature_ratio_ff_cold of the DAC's configuration.
   * - H9
     - medium
     - The replica fault reran the top-level calibration at four corners, 505 s of a CI run of 25.6 minutes.
     - The replica fault is aimed at mc_margin in the core's configuration, where a wrong swing reference moves the mc input's margin.
     - The fault entry of signoff/core.toml, and the CI time in the README.
   * - J1
     - high
     - In the SG13G2 port's 8/9 prescaler the swallow decision follows a pclk edge by six input periods, not eight, so an MC loop budgeted against eight periods would pass a loop that fails.
     - The edge pairing is stated in the port's plan, and its MC loop is budgeted at six input periods less FF2, FF4, FF3's setup and 150 ps.
     - None yet: the port is not built. Its divide_271 rows and printed loop delays will cover it.
   * - J2
     - high
     - The model hard-codes the ratios 4 and 5, the 6-bit ripple counter and the output tap, and the calibration bench fixes target 135 at 2.7 GHz, so the port's parameters would give a failed search that a cycle-count row reads as met.
     - The ratios, frame length, load count and window tap become required parameters of the model's file, and target and frequency come from each configuration.
     - None yet: the model still takes the SKY130 divider's division. Known-answer tests on both kits' parameters will cover it.
   * - J3
     - high
     - Three devices high at ss and -40 C on SG13G2 leave the latch tail about 0.05 V at a 0.4 V swing.
     - The port's latch swing is held to 0.3 V or less at ss_cold at the highest code, or the clock pair lengthened, with tail VDS printed at ss_cold.
     - None yet: the port is not built.
   * - J4
     - medium
     - A macro judged on its flat extraction would list every finger apart and triple the run time, and LVS of the top cell would find no leaf subcircuits.
     - The top configuration's schematic carries the leaf netlists, and its extracted key points to a finger-merged netlist of the macro's extraction.
     - None yet: the macro is not drawn.
   * - J5
     - medium
     - For a calibrated code of 12 or 13 the fit takes code 15, so an agreement row at code 15 would read 0 % by construction.
     - The agreement set is the complement of the fit set, so 14 stands in where 15 is fitted.
     - Known-answer test of the agreement set at calibrated code 13 (codes 12, 13 and 14), and row model_agreement_codes.
