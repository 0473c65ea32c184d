# Design failures

Each entry is a failure met while building the divider, with its cause and fix.

## Core

**Latches too narrow to regenerate.** Data pairs of w=4 and cross-coupled pairs of w=3 (lvt, l=0.15) at 0.55 mA ran at about 0.35 V overdrive, so track gain and hold loop gain were both near 1. The four latches then behaved as an injection-locked ring and the output toggled once per input period at 2.7 GHz. Widening the pairs restored division by 4 and by 5.

**Race-through at low input amplitude.** With w=10/8 pairs the latches self-oscillated near 10 GHz input equivalent. At 2.45 GHz a weak clock left the track pair partly on during hold, and the loop divided by 3 (80 mV) or by 2 (60 mV). Pairs of w=40/32 (nf=16) moved the self-oscillation close to fin/4.

**Input stage gain below 2.8 at ss_hot.** A pair of w=20 with 600 ohm loads gave a loaded gain of 2.25 to 2.8 by corner, limited by the pair's output resistance and the six clock pairs. A pair of w=40 reached 3.06 but put 66 fF on the gate, so coupling fell to 0.87 and the input capacitance rose to 54 fF. The final stage uses a pair of w=32, an 800 fF coupling capacitor and clock devices of w=6.

**Input tail current 9 % low.** The 1:10 input tail mirror at l=0.5 ran with its drain at 0.28 V against a diode at 0.86 V and gave 1.09 mA. Lengthening it to l=1 and raising the tail VDS to 0.33 V with the bias replica resistor brought it to 1.13 mA. The rest is channel-length modulation.

**Clock common mode too close to the data common mode at ff_cold.** With a 110 ohm common-mode resistor the clock common mode sat 0.294 V below the swing reference at ff_cold. A 130 ohm resistor gives 0.31 V, at the cost of about 25 mV of tail VDS at the slow corners.

**Division by 5 with mc low.** Below about 25 uA of i_tail at tt (at the first 1:10 tail mirror) the merged NOR latch of FF1 loses its half-swing margin, and at the top of the code range a weak input lets the loop run free and lock at fin/5. A by-5 count alone therefore does not prove the mc path, so every bench checks by 4 with mc low and by 5 with mc high at one code.

**Drawn prescaler too slow at ss_hot.** On the first extraction of the core the calibrated code rose from 5 to 12 at tt and from 3 to 14 at ss_cold, and at ss_hot the core divided 2.7 GHz at no code, nor at any ideal tail current up to 160 uA. The clock reached the latches at 0.75 to 0.9 V peak to peak, so the input stage was not the limit. Three attempts were made. Spreading the clock pair and the q pair in the core's routing took one code off at tt and left ss_hot failing. Loads of 577 ohm with a quarter more current (tried on the extracted netlist) brought tt to code 5 but ss_hot still stopped between 2.3 and 2.5 GHz, because the larger current only squeezed the tail at 1.62 V. The latch devices were then halved (inputs 20/8, hold pair 16/8), since their own drain and gate capacitance was most of each output's load. The core then divided 3.1 GHz at ss_hot at codes 5 to 15 on the schematic with the extracted wire loads added, and the extracted core calibrates at codes 2 to 4.

**Race-through at 125 C with low resistance.** With the half-width latches (hold pair 16/8) the crossings at 125 C with low passives (ss and ff) and ff at 125 C missed the specification's 110 mV sensitivity limit at 2.45 GHz (126 to 141 mV). Below that amplitude the loop divided by 3, because a weak clock leaves the hold pair too little current to hold against the tracking pair. On the schematic with the extracted wire loads, a hold pair of 24/12 gave 92.5 mV at ss with low passives at the cost of three codes at ss_hot, and one of 32/16 gave 62.5 mV but moved ss_hot to code 13. The hold pair is now 24/12.

**Input capacitance over the limit on the drawn core.** The drawn gin node carries about 16 fF more than the schematic (the coupling capacitor's bottom plate and the gate rails), and cin at ss_cold came to 61.7 fF against the specification's 60 fF. A smaller coupling capacitor (600 fF) gained only 0.6 fF on the schematic, because the load on gin reaches fin almost whole through the 800 fF. The input pair went from w=32 to w=26, which lowers the gate and Miller capacitance at some cost in gain.

**MC input too close to vref.** The first shifter drove mc_n through four latch loads in series from a quarter of a latch tail. Kickback from FF3's input devices then moved mc_n by about 80 mV, and while dividing by 5 at tt its level came within 18 mV of vref. One latch load with one latch tail gave 45 mV, and half a load with two tails 43 mV, because vref is kicked as well and the mean margin stayed at half a swing. One load with two tails pulls mc_n 1.5 swings below vref, which left 57 mV at ff_cold on the other level (mc_n at vdd, only half a swing above vref). A 100 fF MIM capacitor on mc_n cut its kickback from 35 to 15 mV there, for 78 mV at ff_cold and 100 mV at tt on the schematic.

**Shifter at a quarter of its tail too slow.** The shifter drew two latch tails (1.06 mW at tt) for a signal that changes twice an output period. A quarter of that tail with four times the load (3 kohm) and the 100 fF capacitor kept mc_margin at 78 mV on the schematic at ss_cold, but mc_n then settled in 1.1 ns after an mc edge, against 0.29 ns before. A 50 fF capacitor gave 0.71 ns, and 25 fF 0.51 ns with only 60 mV of margin at ff_cold, because the kickback of the high level grew with the load. A pfet pull-up on mc_n, on while mc is low, holds the high level at vdd against the kickback without a capacitor, so the load could drop to 2 kohm. The extracted shifter now settles in 0.34 to 0.37 ns with 71 to 141 mV of margin, for 0.27 mW.

**Code range above the need.** With i_tail mirrored 1:10 into each latch tail, code 0 (37.5 uA) already divided 2.7 GHz at every corner, so calibration chose code 1 everywhere and the DAC range was wasted. The i_tail diode was doubled, so each tail is 1:5 of i_tail and the lowest passing code moved into the range.

**Input stage gain at ff, 125 C and 1.62 V with low passives.** i_fixed was mirrored from a fixed 10 uA gate, so at low passives the load resistors fell while the tail stayed put, and heat lowered gm as well. The loaded gain there fell to about 2.0, and sample 10 of the 20 fixed-seed samples needed 115 mV to divide by 5 against 110. i_fixed now comes from a copy of the DAC's flat Widlar stage, whose current scales as the inverse of the same res_high_po, so gm times R holds over the passive corner. The 20 samples then gave 62.5 to 88.75 mV by 4 and 70 to 100 mV by 5 on the schematic DAC.

## DAC

**A blended unit current cannot rise fast enough.** A Widlar share blended with a share mirrored from iref can never rise faster than the Widlar stage itself, and that stage rose at most 1.33 times from -40 to 125 C over every geometry tried, while res_high_po itself rises about 9 % over the range. The unit current is now twice a rising Widlar current less a nearly flat lvt Widlar current, which gives 1.56 to 1.60 at every resistor corner.

**Derate switch without compliance.** A single w=2 NMOS switching the derate unit into i_tail, whose node sits near 0.8 V at ss, -40 C and 1.62 V, cut code 15 from 76.5 to 74.4 uA, a 20 % step error. An 8 um transmission gate now passes the unit, and a small diode holds the idle unit near the i_tail level.

**Slow tail after release, a simulator artifact.** With trapezoidal integration i_tail showed a 1.4 % tail lasting over 100 ns after hold4 fell, with unbalanced drain and source currents in the pass device. With gear and reltol=1e-4 it settles within 1 ns. No bench releases the derate inside a transient.

**Widlar device short of drain voltage.** With an 80 um cascode the rising Widlar device had only 96 mV across it at ss, -40 C. A 160 um cascode gives 117 mV.

**No headroom with pfet_01v8 mirrors.** Its threshold is near 1 V in these models, so the source-gate voltage was 1.15 to 1.3 V at 6 to 12.5 uA. The summing node fell to 0.37 V at ss_cold, the NMOS cascodes went into triode and i_tail ran 3 % low. Every PMOS of the DAC is now pfet_01v8_lvt.

**NMOS cascode bias too high.** A separate cascode bias diode sat at 1.25 V and drove the branch cascodes into triode, and a plain diode reference against cascoded branches left 0.45 V between the mirror drains. Every sink is now a self-cascode with the reference built the same way, and the bottom drains match within 1 mV.

**PMOS self-cascode bottom device at near-zero VSD.** With an l=0.5 top device, the bottom device saw 0.01 to 0.19 V and i_tail moved 3.3 % between 0.6 and 1.0 V output. The PMOS side is now a wide-swing cascode biased from a 2.5 uA sink into an lvt diode.

**Short devices drifted at ff and hot.** NMOS tops at l=1 and PMOS cascodes at l=0.5 gave +1.6 % at ff_cold, and +3.1 % at ff, 125 C, 1.98 V where the reference cascode entered triode. Lengthening them brought the worst error over seven corners to 1.2 %.

**mult= does not scale a kit device's current.** In the kit's combined models the device subcircuit passes mult only to its mismatch term. An nfet_01v8 of w=2, l=4 with mult=4 carried the current of one device. Branches are written with nf, one finger a unit.

## Calibration logic

**ref is a SystemVerilog keyword.** The port was first the escaped identifier `\ref `, which every flow script and constraint then had to quote. It is now ref_clk.

**The hot slow corner hid the worst timing.** At 1.6 V, sky130_fd_sc_hd is slower at -40 C than at 100 C. On the first routed layout, ss_n40C_1v60 gave 3.15 ns setup and 0.035 ns hold slack against 4.02 and 0.138 ns at ss_100C_1v60. The flow now repairs against ss_n40C_1v60 and reaches 0.113 ns of hold slack.

**Corner-based slack calls missing.** `sta::find_corner` and `sta::worst_slack_corner` do not exist in this OpenROAD, which works with scenes. The flow script uses `sta::find_scene` and `sta::worst_slack_scene`, whose result is in seconds.

**A reset held low from time zero never reset the div32 side.** A signal that starts low gives Icarus no falling edge, so with div32 stopped its reset chain stayed unknown. The reset test drives rst_n from unknown to low at 1 ns, as at power-up.

**$isunknown on a concatenation.** Icarus 13 returned 1 for a concatenation of known bits, so the reset check uses a reduction XOR compared with 1'bx.

## Model

**String case in Icarus 13.** `case (name)` with string literals is compared as bit vectors of unequal width and never matches, so every parameter line was refused as unknown. The reader uses a chain of string comparisons.

**$isunknown on a concatenation, again.** `$isunknown({code, hold4})` returned 1 for known values, so the model never divided. Each signal is tested on its own.

**A DAC fault that the model did not see.** With the model fitted two codes either side of the calibrated one, a swap of DAC bits 1 and 2, or 0 and 3, left both fit codes at their right current, and the model still agreed within 10 %. Bits 2 and 3 swapped, with a fit code across the step that misses its weight, moves the model by 13 to 19 %.

**Power law read low in the middle.** ln fmax is concave in ln(tail units), so a power law through two codes six apart read 3.6 % low at the calibrated code at tt. The fit now runs at three codes (five and two below the calibrated one and three above) with a square term in the exponent.

**The model chose codes one or two below the bisection.** Fitted at two codes around the calibrated one with eight-period windows, the model extrapolated below its lower fit code to the derated current at which the search decides, and read fmax high there, so the logic on the model chose 5, 8, 7 and 4 where the bisection chose 6, 9, 9 and 6. The lower fit codes now bracket the derated current, and the fit runs use the bench rule's windows (16 periods after 12), so both judge a point alike. The four codes now agree.

**A reset that never reached the div32 side.** The calibration harness held rst_n low from time zero, which gives Icarus no falling edge, and where the model does not run free (free_hz = 0) div32 never clocked the count register out of its unknown state, so every window failed. rst_n now falls from unknown at 1 ns.

**A fit code that divides nothing.** Under the DAC fault at ss_cold and ff_cold the lowest fit code (code 0) divided no frequency from 0.79 to 3.5 GHz at 200 mV, and the bench stopped without a figure. The low fit code is now the first from five below the calibrated one that divides 1.5 GHz by 4.

**Failing state fitted with no input.** The model's failing prescaler ran at a rate taken from one core run with no input (668 MHz at tt, 133.6 counts a window against a target of 135), so the logic on the model passed single windows at failing codes and calibration_cycles counted them (342 at tt). At ff_cold the run with no input saw no edge and wrote 0. With 2.7 GHz at 200 mV applied, held and derated, the failing codes divide by 5 or mix periods of 4 and 5 (108 to 124 counts). The rate is now measured that way at the two codes below the lowest passing one over a 200 ns window, and a run with no edge gives no figure unless its output stands still. tt now needs 246 cycles.

**Logic and bisection one code apart at ss_cold.** In the divider on the extracted DAC the lowest code that divides held and derated at ss_cold is 7, one below the earlier signed-off design's. The model fitted at codes 3, 6 and 11 puts the derated current of code 7 at 2.699 GHz, 0.04 % under 2.7 GHz, so the logic on the model passed first at code 8 and chose 9, where the bisection on the transistors chose 8. Probe decks on the extracted divider at ss_cold, with a bracket of 0.3 %, put code 7 held and derated at 2.730 to 2.737 GHz, 1.2 % above the model. The model took the derated tail as five sixths of the units and read it through a curve whose fit points are the passing ends of 1.5 % brackets. The derate is now fitted: the fit runs one more search at the high fit code, held and derated, to a 0.3 % bracket, and the model's derate is the share of units at which its curve gives that frequency (0.1605 at ss_cold). The model then puts code 7 at 2.72 GHz, and the logic chose 8 at ss_cold and 6 at ff_cold in single-corner runs, as the bisection did, and the bisection's code at all four corners in the clean-clone run of commit ceb7e81. At ff_cold the model puts code 4 within 0.2 % of 2.7 GHz, while the transistors divide only up to 2.39 GHz there (see the next note): the model has no term for the latch that stops holding a state at low tail current, so this decision has little margin in the model.

**DAC fault not counted at ff_cold.** With the DAC drawn, the fault that swaps the weights of bits 2 and 3 patches its drawing as well as its schematic, and the divider then runs the patched extraction. model_agreement moved to 15.5, 14.4 and 17.0 % at tt, ss_hot and ss_cold, but at ff_cold the calibrated code under the fault was 5, the fit wanted codes 0, 3 and 8, and no code from 0 to 2 divided 1.5 GHz, so the bench fitted no model and signoff counted the row as an error rather than a catch. The same holds without the fault: at ff_cold codes 0 to 2 divide no 1.5 GHz, and code 4 held and derated (13.3 units) divides 2.37 GHz but not 2.44 to 2.69 GHz, so any run whose calibrated code fell to 5 there would have stopped alike. Where no code below the middle fit code divides 1.5 GHz, the fit now tries the codes above the high one; under the fault at ff_cold it fitted at code 9, and model_agreement came to 30.4 % in a single-corner run and 30.41 % in the clean-clone run of commit ceb7e81, where signoff counted the fault as caught.

**The first knee fit diverged.** The knee's floor was first found by iterating the floor and the smooth law in turn. Where the low fit code released lies below the knee code held and derated in units (13 against 13.3 at tt), the floor grew without bound. The floor is now found by a search for a change of sign on a grid and a bisection, and where no floor gives the knee point, from the knee point alone on the smooth law.

**Low-edge searches ran out of runs.** At ss_hot code 9 released divides down to 0.27 GHz, and a low-edge search whose failing end started at a fifth of the highest frequency (0.63 GHz) used all 20 of its runs. The failing ends now start at 0.05 of the highest frequency at the middle fit code and at the calibrated code, and at 0.2 at the knee code.

**Logic bench could not start with a stopped prescaler.** The logic bench held rst_n low from time zero, which gives no falling edge, and with the model standing still at codes 0 to 2 div32 never clocked, so the div32 side stayed unknown and the search ended failed at code 15 after 564 cycles, against code 7 after 281. rst_n now falls from unknown at 1 ns, as in the calibration harness.

**DAC fault with no model at ff_cold, again.** With the knee and the fitted derate, the DAC fault at ff_cold left code 8, the high fit code, with fewer units than code 7, so the fitted curve never reached its held, derated frequency and the model_fmax bench stopped without a figure, which signoff does not count as a catch. model_fmax now keeps the released law alone where the held part of the fit cannot be solved, compares the released highest frequency as before (30.41 % under the fault at ff_cold in a single-corner run) and leaves the agreement codes without a figure, with the reason printed.

## Benches

**ngspice control-language redirection.** `<` and `>` inside `let` and `if` redirect output to files, so a comparison wrote a file and returned garbage. The control fragments use lt, gt, le and ge.

**Sensitivity figures that were bounds.** The amplitude search bisected between 250 mV and 10 mV but never simulated 10 mV, and at tt, ss_cold and ss_hot every point passed, so 13.75 mV was only one step above an untested end. The search now simulates both ends and halves the fail end until a failure is seen. At tt the core divides by 4 down to 7.3 mV and fails at 7.2 mV, because near its calibrated current the prescaler runs free close to fin/4 and a weak input locks it.

**CI over time on the extracted core.** With the core's extraction in every deck, .ci/run took 47 minutes on this machine and 70 minutes on the CI host, where the sensitivity search at ff_cold passed its 12-minute limit. Magic lists each finger of a multi-finger transistor as a device, 719 in the core against 84 parallel groups, and ngspice spent its time on them. `make extract` now merges the fingers of each parallel group into one device with nf fingers and the summed width and junction areas, as the schematic writes it, and both configurations simulate that netlist through the cell's `extracted` key. The core bench at tt went from 212 to 33 s with the same calibrated code and an MC margin within 0.03 mV.

**Deck that sets its own temperature refused.** A sweep deck that took run_temp from a deck parameter ran every analysis at a temperature other than the corner's, and signoff refused the run. The code-against-temperature sweep now uses signoff's own `--at temp=...`.

**Narrow low-frequency edge of the window.** The first sweep of least amplitude failed tt and ff_cold at 0.5 GHz even at 300 mV. A 0.75 GHz point showed tt dividing at 73 mV there and ff_cold not at all. At 0.5 GHz tt divides by 3 and ff_cold's prescaler output stops toggling.

**Benches timed out on the extracted DAC.** With the DAC and converter extracted by signoff in every deck of the divider, the DAC alone brought 306 finger devices and 655 capacitors, and the four sensitivity decks were stopped at their 8-minute limit with eight decks running at once. `make extract` now merges the DAC's fingers as it does the core's (79 devices), and the sensitivity deck at tt took 289 s against 241 s with the DAC's schematic, two decks at once. Even so, with eight runs at once the decks, the calibration and model commands and the logic flow took two to three times as long as alone, and calibration, model_fmax and the logic flow passed their time-outs. The divider's configuration now sets patience = 3, which triples every time-out and limits no figure.

**DAC mismatch samples ran the whole DAC deck.** The DAC's temperature ratio is judged on 20 mismatch samples, and each sample ran the deck of linearity, settling and ratio, about 130 s each with eight at once, so the DAC's configuration took 6.5 minutes. The ratio now has a deck of its own, two operating points a sample, and the linearity and settling run once a corner.

**A later save replaces the earlier one.** A second `save` in a deck dropped v(vdd) from the saved vectors, and the threshold expression failed. Every save line now lists all the vectors that the fragments after it read.

**Conditions on words that are no numbers.** An ngspice `if` on a variable that holds a word that is no number only warns and evaluates false. A garbled resolution made the edge search close on its two unsimulated ends, and a garbled step count made the amplitude search report its pass end. Every numeric input of the searches is now read once through `let`, which stops the run.

## Converter and counter

**Converter pair in triode at ss_cold.** The first comparator used pfet_01v8 diodes, whose source-gate voltage is 1.26 V at ss_cold at 0.2 mA a side. The pair drains sat near 0.4 V against gates at 1.3 V, the tail node fell to 0.23 V, and at 0.25 V of input swing pclk stayed high. The mirrors are now pfet_01v8_lvt (0.87 to 1.0 V at ss_cold) and the pair and tail mirror were widened, so pclk is rail to rail at every corner with the comparator low at least 0.37 V below the inverter threshold.

**TSPC ripple stages lose state at ff and 125 C.** With six TSPC toggle stages, fout divided pclk by 23 and by 16 instead of 64 at ff, 1.98 V, 125 C, while div32 still divided by 8. Stages 4 to 6 hold one clock phase for 6 to 24 ns, and their floating nodes leak away in that time. Stages 3 to 6 are now static master-slave toggle flip-flops with the same pins. Stages 1 and 2 and the swallow flip-flops stay TSPC, since none of their phases is longer than one pclk period.

**Wire loads counted twice.** The top netlist added estimates on pclk and mc that the counter already carries inside its cell. The top now keeps only the DAC-to-core route.

**No operating point for the whole divider at ss_hot.** At 125 C the top level failed gmin and source stepping, fell back to a transient operating point and did not finish within 12 minutes. The core-level decks converged. A 1 Gohm shunt from every node to ground (ngspice option rshunt, set for every simulation in the sign-off configuration) lets source stepping complete; it loads a TSPC storage node by less than 2 nA.

**Mismatch draw compared against six digits.** The mismatch deck compares one device's threshold shift in every transient with its first value, which ngspice keeps as text of six significant digits. A relative tolerance of 1e-6 then flagged 3 of 20 samples as moved. The tolerance is now 1e-4, far below the spread between samples.

**Converter duty cycle near its limit at ss_cold.** The comparator output spans about 0.1 to 1.5 V at ss_cold, and the first clock inverter (2:1) tripped near 0.4 V, so the slow falling edge stretched pclk high to 59.8 % at 675 MHz at the least held swing. The first inverter is now 4:1, which moves the trip point up. With the converter at half its standing current (0.44 mA at tt against 0.82 mA), the duty cycle is 54.0 % on the schematic and 56.7 % on the extraction at ss_cold.

**Converter delay on the extraction.** After the cut the converter took 292 to 347 ps from q_p falling to pclk rising on the schematic, and 373 to 502 ps on its extraction (ss_hot the slowest), against 212 to 299 ps before the cut. Its wiring carries 117 fF in a 963 um2 cell. The extracted figure still fits the 520 ps left of the MC loop at 2.7 GHz, so the delay is printed and held by its own row.

**Converter duty outside its row with the drawn core's drive.** Driven by the drawn core, held and derated at its lowest passing code, the converter's pclk had a duty cycle of 66.7 % at ss_cold and 62.2 % at ff, 125 C and 1.62 V, while its own bench, driven by a pulse at a swing copied from a table, claimed 56.7 %. cmp's falling edge passes one mirror more than its rising edge and lagged at the least held swing, 63 ps at cmp on the schematic with regular devices and 36 ps with an lvt nmos mirror, and the regular 4:1 first inverter tripped at 0.75 V at ss_cold, below the middle of cmp's 0.1 to 1.5 V swing. The output mirrors are now 1:2 with an lvt nmos mirror, and the first inverter has a 2 um nmos and an lvt pfet of 3.2/0.35 (trip point 0.84 V at ss_cold, 0.96 V at ff_cold). On the schematic the lvt first inverter alone gave 57.5 %, a 2:1 sink left cmp's high level at 1.09 V with no pclk edges, a 1.15:1 sink gave 27 % at ff_cold, and a 6:1 regular first inverter spanned 44.0 to 55.3 % with 510 ps at ss_hot. The converter now draws 1.2 mW at tt, 0.4 mW more than before.

**Decrement too slow with the counter's drawn wire.** The first drawn counter counted 15, 14, 15 at ss_cold and ss_hot and held mc high. count0 fell 540 ps after countb0, a unit inverter driving 15 fF of wire and the decode's gates, and decb2 then rose 430 to 520 ps after count0 through three pfets in series. The count inverters are now twice the unit, the flip-flop's output stage wider, the decrement's pfets and the next-state gates' nfets wider, the next-state gates placed beside the decode and the tracks of these nets spread.

**MC loop two swallows short at ss_cold on the drawn counter.** The divider gave 269 at select 15, with 505 ps from pclk to mc rising and 740 ps falling, because about 34 fF of wire sits on each countb line. A wider flip-flop output, nonzero's nfets and mcb's pfets brought it to 271.

**No swallow at ss_hot on the drawn counter.** The divider gave 256 at select 15 because mc never rose: load through loadb to the next-state gates took 1.6 ns, longer than one 1.48 ns pclk period at 2.7 GHz. The counter's own row at 800 MHz still passed, because the load landed one edge late and the count then came out right, while the same bench at 675 MHz gave 0. load and loadb are now twice the unit and sit beside the next-state gates, and the counter's row runs at 675 MHz as well as 800 MHz.

**Divider decks at ff_cold past their time-out.** With the converter rebalanced and the counter drawn, the whole divider at ff_cold found no operating point at code 3, held and derated: Newton, gmin stepping and source stepping each failed, as they did with the counter's schematic but not with the converter before the change, and each single revert of the converter's mirror ratio, nmos mirror or first-inverter pfet let source stepping finish again. ngspice then ran its transient operating point, whose default runs 10 us of circuit time in 100 ns steps, and neither deck at ff_cold ended within its 30-minute time-out, so divide_256 and divide_271 had no figure there. More gmin or source steps, more iterations and KLU did not help. The top-level decks now bound the transient operating point to 2 ns in 10 ps steps (`optran` in benches/lib/top_control.ctl), and both decks at ff_cold then gave 256.0002 and 271.0004 in about 5 minutes each, one run alone.

**Counter row empty at 675 MHz.** The counter's deck ran 340 ns, enough for the first fout edge and three frames at 800 MHz, but at 675 MHz three frames take 284 ns, and at tt and ss_cold the fourth fout edge fell after the end, so the row read 0 there. The deck now runs 400 ns.

## Layout

**Stale cell reused, LVS short.** A second run of a layout script loaded the previous run's .mag and drew the new layout on top of it. In a latch this shorted q_p, q_n, sd, sh and tail, and in the input stage an old wire shorted gin and gref to vss. Each script now deletes its cell's .mag before loading it.

**Cells written that were only read.** The first core script ended with `writeall force`, which saved every loaded cell, so the latch cells' device views were written back on a coarser grid and the latches broke when next loaded from .mag. The core script now saves only its own cell and its own device cells.

**Magic DRC on the generator's finger metal.** A via1 is wider than the 0.23 um metal1 stripes and gate pads (via.5a), the lone bottom gate pads were under the metal1 minimum area (met1.6), and tap contacts lacked 0.08 um of local interconnect overlap (li.5). Each via1 now has its own metal1 landing, the bottom pads are enlarged, and the local interconnect on taps is inset 0.08 um.

**Gate contacts alternate at l = 0.15 um.** The generator puts gate contacts on alternate fingers, top and bottom, so nothing tied all the gates of a piece together. A poly bar across the top of each piece joins the fingers before the gate strap.

**Extracted latch 37 % slower.** With the generator's full metal1 stripes, drain and source metal faced each other along every finger (1.75 fF per four-finger piece), and one transparent latch took 95 ps against 70 ps on the schematic at tt. Metal1 is now kept only at the height of each stripe's own line, with the order of the output lines swapped between paired rows, which brought the output load from 33 to 26 fF and the delay to 92 ps.

**MIM contact strip on the wrong side.** The kit's MIM cell puts its bottom-plate contact strip on its right, and a sideways placement did not move it. The metal4 feed to the top plate of the left capacitor crossed that strip and shorted gref to vss. gref now enters its plate from above.

**Rotated input stage fails LVS.** The input stage placed with a 180 degree rotation gave extra devices and split nets in the extracted netlist, while the same cell unrotated matched. The stage is drawn upside down in its own script instead, with the y of its paint and device centres mirrored.

**DRC on the input stage and shifter.** A high-poly resistor lay 0.32 um from a tap ring (0.48 um rule), a metal3 line within 1.34 um of a MIM capacitor, and an unwired nf=1 gate pad was under the minimum area. The ring and the capacitor were moved and the pad covered.

**i_fixed diode not diode-connected.** The gate and drain wires of the pin diode stopped 1.3 um apart, and LVS reported i_fixed without its gates. The wires now meet.

**Hold-row gate lines faced the opposite output.** The cross-coupled gates of each hold row were carried on two metal2 lines 0.14 um apart and 0.225 um from the opposite drain line. They made 4.6 of the 6.2 fF between q_p and q_n and about 3 fF of each output's load to vss. Each hold gate now drops straight onto its own net's drain line in the same row.

**Stripe metal1 taller than needed.** Source and drain metal1 at 40 % of the stripe height faced the neighbouring stripes of the other net over a long edge. At 15 %, still at each stripe's own line height, each output lost about 2 fF and sd 2.3 fF, and one transparent latch went from 92 to 88 ps at tt (70 ps on the schematic).

**Clock pair coupling.** The first clock tree ran clk_n 0.8 um beside clk_p to all six latches, which put 28.5 fF between them, counted twice by a differential clock, and the loaded input stage gain on the extracted core fell to 2.4 at tt. Each clock now has its own balanced tree on metal4, 5 um apart, with 8.3 fF left between them, most of it inside the cells.

**q_n port left open.** A shortened q_n stub stopped short of its pin, and LVS reported port q_n without FF2's output. Each stub now runs at least to its pin.

**Less clock load raised the input capacitance.** With 20 fF of clock coupling removed, the input stage gain at 2.45 GHz rose and the Miller capacitance at gin with it, so cin at ss_cold went from 61.8 to 63.6 fF. Shorter gin and gref rails brought it to 61.6 fF.

**fin on the top plate hardly lowers cin.** The 800 fF coupling capacitor is much larger than the load on gin, so the bottom plate's 11 fF reaches fin at about 0.9 of its value whichever plate fin is on.

**Tcl procedures named after existing commands.** The first DAC script defined procedures named switch and drop, and the script failed in Magic, since switch is a Tcl command and the redefinition replaced it for every script that Magic runs. The procedures now have names that no Tcl or Magic command uses.

**Device centre moved by one-sided gate contacts.** The generator centres a device on its bounding box, and a gate contact on one side only makes that box taller on that side, so devices with their contacts on one side sat 0.155 um (nmos) or 0.095 um (pmos) off their places. The DAC script takes the shift back when it places such a device.

**Metal notches in the DAC.** The first drawing left notches in its metal that broke the kit's width and spacing rules, and the wiring was redrawn without them.

**Taps too far from the DAC devices.** Devices of the Widlar zone and of the pmos rows lay more than 15 um from a substrate or well tap (LU.2, LU.3). A tap strip on local interconnect now runs between the lower rising stage and its cascode, and another above the pmos cascodes.

**Ring contacts too close.** Contact rows that met at a tap ring's corners were closer than the contact spacing. The ring procedure now stops each side's contacts 0.3 um short of the corners.

**Open cascode fingers.** Cascode fingers of the first sink array had no connection to their output track, and LVS failed. Each finger now reaches its track.

**derate shorted to hold4.** A wire of the derate steering touched hold4, and LVS merged the two nets. It was rerouted.

**Settling slowed by a kicked iref.** The iref line first ran beside code3_b, each code step coupled into the reference gate, and i_tail took 85.6 ns to settle within 1 %. With iref moved between the tap ring and vss, away from the code lines, it settles in 13.8 ns at tt.

**Trapezoidal ringing in the settling deck.** With trapezoidal integration the sense source's current rang for over 100 ns after hold4 fell while every node had settled. The settling deck integrates with gear.

**Metal3 spacing at the top pmos track.** A track added at the top of the pmos row's bundle first moved vdd up, so the vdd via landing of each dummy column sat 0.1 um from the mirror drain's landing on metal3 (met3.2). The new fixed_ref track takes the top place instead, and since only gates tap it, through via1, no metal3 landing comes near the drain vias.
