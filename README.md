# terdiv

terdiv is the programmable feedback divider of a 2.4 GHz frequency synthesizer on SKY130. It divides the single-ended output of the VCO buffer by any modulus N = 256 + S from 256 to 271, with S set on four pins, and keeps dividing 2.7 GHz from 1.62 to 1.98 V and from -40 to 125 C. A CML 4/5 prescaler runs at the input frequency. Its loop flip-flops FF1 and FF3 take their NOR and AND gates as parallel input devices beside one mid-swing reference device, so every latch is three devices high at 1.62 V. A TSPC and static ripple counter, a 4-bit swallow counter, a tail-current DAC and a power-up calibration state machine complete the divider. At power-up the state machine steps the DAC code up from zero until the prescaler divides, then adds one code of margin, so each die runs at the least tail current that divides 2.7 GHz. The DAC's unit current rises with temperature and the search runs with a sixth of the tail current switched off, so the code found at one temperature and supply keeps dividing at every other.

The circuit is designed at transistor level on the sky130A PDK and simulated in ngspice. The input stage, prescaler and MC shifter are drawn as one core by Magic scripts, the DAC, the converter and the counter as three more cells, and every row of the whole divider is simulated on the extractions of all four. The merged-gate flip-flop follows the D flip-flop with merged NAND gate of the 2.4 GHz single-ended-input divide-by-256 to 271 divider in 0.35 um CMOS (Microwave and Optical Technology Letters, vol. 48, 2006), section 2.1.

```
          +-------------+    clk    +---------------+  q   +----------+ pclk +---------------------+
fin ----->| input stage |---------->| 4/5 prescaler |----->| cml2cmos |----->| /64 ripple counter  |---> fout
 (100 ohm)| AC-coupled  |           | merged NOR/AND|      +----------+      | 4-bit swallow count |---> div32
          +-------------+           +---------------+                      +---------------------+
                 ^ i_fixed              ^ i_tail  ^ mc <------------------------------'   ^ sel[3:0], hold4
                 |                      |         
          +-------------------------------+      code[3:0]     +---------------------+
iref ---->| tail-current DAC              |<-------------------| calibration logic   |<--- ref_clk, rst_n, target[7:0]
          +-------------------------------+                    +---------------------+
      terdiv_core = input stage + prescaler + mc shifter; the DAC also feeds i_conv to cml2cmos
```

## Results

Every figure below is from the clean-clone run of .ci/run on commit 2f7d809 on 2026-12-25, read from build/signoff/*/spec/values.csv and the bench logs. In every transistor row of the divider all four analog blocks are extractions: the core (input stage, prescaler, MC shifter) and the DAC are their Magic extractions with capacitance and with the fingers of each parallel group merged (`make extract`), and the converter and the counter are signoff's own extractions. Rows are the specification's, with the calibrated code of each corner, and doc/datasheet.md gives every row with its conditions and bench.

signoff/core.toml, signoff/dac.toml, signoff/cml2cmos.toml, signoff/counter.toml and signoff/terdiv.toml all ended SIGNOFF PASS, and signoff/pending lists two open items of the project's own and no row of the specification (see Open items).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| divide_256 | 255.95 to 256.05 | 256.0005 | 256.0002 | 256.0002 | 256.0002 | extraction |
| divide_271 | 270.95 to 271.05 | 271.0004 | 271.0004 | 271.0004 | 271.0004 | extraction |
| channels_typical | -0.05 to 0.05 | 0.00017 at most | | | | extraction |
| sensitivity_by4 | 110 or less (mV) | 28.75 | 17.5 | 13.75 | 43.75 | extraction |
| sensitivity_by5 | 110 or less (mV) | 36.25 | 21.25 | 17.5 | 43.75 | extraction |
| input_capacitance | 60 or less (fF) | 54.47 | 54.15 | 55.07 | 54.53 | extraction |
| input_resistance | 2000 or more (ohm) | 9092 | 9674 | 8625 | 9093 | extraction |
| supply_power | 16 or less (mW) | 8.084 | | | | extraction |
| calibration_divides | 1 | 1 | 1 | 1 | 1 | extraction |
| calibration_cycles | 600 or less | 246 | 351 | 316 | 246 | model |
| mismatch_by4, mismatch_by5 | 1, 20 samples | | 20 of 20 | | | extraction |
| model_agreement | 10 or less (%) | 1.05 | 0.47 | 0.16 | 0.97 | model and extraction |
| logic_bench | 0 failures | 0 | | | | logic |
| logic_reset | 0 unknowns | 0 | | | | logic |
| logic_setup_slack | 0 or more (ns) | 0.996 | | | | logic flow |
| logic_hold_slack | 0 or more (ns) | 0.105 | | | | logic flow |
| logic_route | 0 violations | 0 | | | | logic flow |
| stretch_sensitivity | 60 or less (mV), stretch | 36.25 | | | | extraction |
| stretch_fmax | 3.2 or more (GHz), stretch | | 3.2 | | | extraction |
| calibration_code_agrees (project) | 1 | 1 | 1 | 1 | 1 | model and extraction |
| calibration_failing_margin (project) | 3 or more (counts) | 14.75 | 5.04 | 20.41 | 14.00 | extraction |
| model_agreement_codes (project) | 5 or less (%) | 1.03 | 1.17 | 0.10 | 2.13 | model and extraction |
| calibration_drift, 12 project rows | 1 | all 12 | all 12 | | all 12 | extraction |
| sensitivity_hot_fast_by4, by5 (project) | 110 or less (mV), 20 samples | | | | 70 to 92.5, 77.5 to 100 | extraction |
| conv_duty_held (project) | 40 to 60 (%) | 50.8 | 55.0 | 56.5 | 44.2 | extraction |
| conv_duty_released (project) | 40 to 60 (%) | 48.8 | 53.4 | 51.8 | 43.2 | extraction |
| conv_duty at the crossings (project) | 40 to 60 (%), held and released | | | 49.6, 49.1 | 55.0, 48.1 | extraction |

The crossing rows run ss transistors with high passives at -40 C and 1.98 V (ss_cold column) and ff transistors with low passives at 125 C and 1.62 V (ff_cold column).

| Row of a drawn cell (project) | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| core_divides (signoff/core.toml) | 1 | 1 | 1 | 1 | 1 | extraction |
| mc_margin (signoff/core.toml) | 60 or more (mV) | 91.1 | 134.1 | 80.2 | 71.2 | extraction |
| dac_monotonic (signoff/dac.toml) | 1 | 1 | 1 | 1 | 1 | extraction |
| dac_dnl (signoff/dac.toml) | 0.5 or less (steps) | 0.0032 | 0.0079 | 0.0040 | 0.0009 | extraction |
| dac_settling (signoff/dac.toml) | 50 or less (ns) | 13.6 | 16.0 | 14.5 | 12.1 | extraction |
| dac_temperature_ratio (signoff/dac.toml) | 1.40 to 1.73, 20 samples each | 1.550 to 1.650 | 1.537 to 1.648 | | 1.566 to 1.656 | extraction |
| conv_duty_pct, held (signoff/cml2cmos.toml) | 40 to 60 (%) | 50.9 | 55.0 | 56.6 | 44.3 | extraction |
| conv_duty_released_pct (signoff/cml2cmos.toml) | 40 to 60 (%) | 48.8 | 53.4 | 51.8 | 43.2 | extraction |
| conv_delay_ps, released (signoff/cml2cmos.toml) | 520 or less (ps) | 450 | 503 | 484 | 408 | extraction |
| counter_counts, 675 and 800 MHz (signoff/counter.toml) | 1 | 1 | 1 | 1 | 1 | extraction |

The calibration logic, run on the model fitted at each corner, chose code 6 at tt and ff_cold, 9 at ss_hot and 8 at ss_cold, the codes that the bisection of the bench rule chose on the transistors. The model's knee has its floor at 11.01, 13.52, 11.98 and 12.37 units and its derate is 0.1644, 0.1560, 0.1587 and 0.1565 of the units at tt, ss_hot, ss_cold and ff_cold. Held and derated, the model passes 2.7 GHz at the lowest passing code by 4.12, 4.97, 1.26 and 8.95 % and fails it at the code below by 4.55, 0.24, 4.55 and 11.54 %. At ff_cold the transistors held and derated divide code 4 from 1.857 to 2.389 GHz, and the model now fails it, where the model before the knee put it at 2.695 GHz. The agreement codes (held and derated, model against transistors) are 5, 6 and 15 at tt (0.10, 0.10 and 1.03 %), 8, 9 and 15 at ss_hot (1.17, 1.17 and 0.41 %), 7, 8 and 15 at ss_cold (0.10 % each) and 5, 6 and 15 at ff_cold (2.13, 1.81 and 0.85 %). Held and derated with 2.7 GHz at 200 mV applied, the codes below the lowest passing one count, from code 0 up, 0, 0, 108, 108 and 119.3 a window at tt, 0, 0, 98.9, 104.3, 108, 108, 108 and 129.0 at ss_hot, 0, 0, 99.9, 104.3, 108, 108 and 113.6 at ss_cold, and 0, 0, 0, 114.3 and 120.0 at ff_cold, so the highest failing code lies 5.0 counts or more outside target plus or minus 1.

At the calibrated code, released, the core divides at 200 mV from 0.491 to 3.507 GHz at tt, 0.274 to 3.175 GHz at ss_hot, 0.614 to 3.282 GHz at ss_cold and 0.940 to 3.939 GHz at ff_cold; the model gives 0.612 to 3.544, 0.242 to 3.190, 0.659 to 3.288 and 0.926 to 3.900 GHz (model_fmax bench). The model's low edge is a power of the units through two points, and at tt it reads 25 % high.

The core configuration judges the core with the DAC and converter schematics (calibrated codes 6, 8, 8 and 6). mc_margin is the smaller of two margins at 2.7 GHz and 200 mV: mc_n's low level under vref while mc is high, released and dividing by 5, and its high level over vref while mc is low, held and derated at the lowest passing code. The shifter's mc_n settles within a tenth of its step 336 to 377 ps after an mc edge.

Each sensitivity figure is a measured least amplitude with a failing amplitude one search step below it. The loaded input stage gain at 2.45 GHz is 2.60, 2.24, 2.82 and 2.74 at tt, ss_hot, ss_cold and ff_cold, with a coupling of 0.92 to 0.93 and the clock common mode 0.50 to 0.58 V below the supply.

Supply power at tt is 8.084 mW: core 5.504, MC shifter 0.270, converter 1.237, DAC 0.654 and counter 0.402 mW, with 0.018 mW on the top level's pins (power bench, each block on its own supply pin). That is 0.68 mW over the last signed-off design and over the 7.5 mW budget of the plan, within the specification's 16 mW: the converter's 1:2 output mirrors and the counter's wider gates for its drawn wire cost it.

Driven by the drawn core, the converter's delay from q falling to pclk rising is 450, 503, 483 and 408 ps released at the calibrated code (485, 529, 518 and 449 ps held and derated at the lowest passing code) at tt, ss_hot, ss_cold and ff_cold. Clocked at 675 MHz through a copy of the converter's output inverters, the drawn counter takes 330, 487, 485 and 236 ps from a pclk edge to mc rising and 439, 639, 657 and 311 ps to mc falling at tt, ss_hot, ss_cold and ff_cold (counter configuration). The MC loop at 2.7 GHz has four input periods, 1481 ps. At ss_cold the divider measures 1040.5 ps from the pclk edge to mc_n settled within a tenth of its step at FF3 (744 ps at tt, 989 ps at ss_hot, 510 ps at ff_cold), against 752 ps with the counter's schematic, and with the converter's 483 ps that is more than four periods. The loop still closes, since FF3 needs mc_n only across vref and not settled, and divide_271 is met at every corner, but the 150 ps of spare that the plan budgets is not shown by the printed delays. signoff/pending lists it.

All four planted faults are caught: tests/faults/replica_full_tail.patch (mc_margin of signoff/core.toml, 53.5 mV at tt and 12.7 mV at ss_cold in single-corner runs), tests/faults/latch_tail_via.patch (LVS of signoff/core.toml), tests/faults/window_low_bound.patch (logic_bench) and tests/faults/dac_bits_swapped.patch, which patches the DAC's drawing as well as its schematic (model_agreement 15.54, 14.37, 16.96 and 30.41 % at tt, ss_hot, ss_cold and ff_cold). Where the DAC fault leaves the held part of the fit unsolvable, as at ff_cold, model_fmax compares the released figure on the released law alone and prints the agreement codes without a figure.

The whole .ci/run on a clean clone of b49a6ec took 2703 s (45.1 minutes) on 8 cores here: make test, layout and extraction about a minute, then the divider's configuration, 1954 s for its benches and 685 s for its two faults, with the core's (57 s of benches, 98 s for its two faults), the DAC's (94 s), the converter's (72 s) and the counter's (677 s, eight runs beside the divider's) configurations run one after another beside it. That is well over the 25 minutes planned for it. Eight decks at once run two to three times as long each as one alone, the model is fitted in both the calibration and the model_fmax benches at four corners, and the DAC fault reruns model_fmax at four corners after every bench has ended. signoff/pending lists it.

## Temperature and supply after calibration

The code is frozen after the search, but the die may then move anywhere in -40 to 125 C and 1.62 to 1.98 V. Three things carry it:

- The DAC's unit current is twice the current of a Widlar stage on the iref diode (a wide nfet_01v8 with a 17 kohm res_high_po in its source, in weak inversion) less the current of a nearly flat lvt Widlar stage (20 kohm). It rises by the ratio r from -40 to 125 C, and since both stages scale with the same resistor, r does not follow the resistor corner.
- While hold4 is high, one of the six output units of the tail mirror is steered away (derate d), so the released current exceeds the least passing one by that share plus at least one step.
- With 12 base units one step is 1 / (12 + code) of the current, m at the highest code that the search should select (13).

A die calibrated at one end divides at another where (1 + m)(1 + d) covers the ratio of the two ends' needs once r is taken out. The window for r at each process follows from the least tail current that divides 2.7 GHz by 4 at each end (`make window`, extracted core):

| Process | Need, uA (cold 1.62 V, cold 1.98 V, hot 1.62 V, hot 1.98 V) | Window for r | r (bias deck) |
|---|---|---|---|
| tt | 39.7, 36.4, 59.4, 55.0 | 1.31 to 1.73 | 1.579 |
| ss, high passives | 38.6, 35.3, 61.6, 55.0 | 1.40 to 1.78 | 1.561 |
| ff, low passives | 41.9, 39.7, 61.6, 59.4 | 1.24 to 1.77 | 1.597 |

The needs are from `make window` (a bench current into i_tail, bisected in 1.1 uA steps), with (1 + m)(1 + d) = 1.04 x 1.2, where 1.2 is the released current over the derated one. r, m (3.9 to 4.1 %) and d (16.6 %) are printed by the bias deck (`make bench BENCH=bias`), which signoff run does not run because no row reads it. The need table and the bias figures above are from runs on the design of commit 3657180, before the DAC was drawn, and were not made again. On the DAC's extraction its own configuration holds r within 1.40 to 1.73 in each of 20 fixed-seed samples at tt (see Results).

The drift bench calibrates at each of the four ends with the bench rule and divides by 4 and by 5 at the other three, and its twelve rows bind at tt, ss_hot and ff_cold. make crossings runs it with both passive corners at each process (doc/crossings.md).

## Use

The project needs the `signoff` command, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, tclsh, OpenROAD with Yosys and the OpenROAD flow scripts under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make layout` | runs the Magic scripts under layout/ and writes build/layout/terdiv_core.gds, terdiv_dac.gds, terdiv_cml2cmos.gds and terdiv_counter.gds |
| `make extract` | extracts the core and the DAC with `signoff extract` (layout/extract.toml) and merges the fingers of each parallel group into build/layout/terdiv_core_merged.spice and terdiv_dac_merged.spice, the netlists that the configurations simulate; signoff extracts the converter and the counter itself |
| `make sim` | runs the whole divider at the typical corner and prints the input periods per output period, for select 0 and select 15 |
| `make test` | the project's own tests: the calibration logic check in Icarus, the model's equations and parameter reader, the finger merge and the measurement code |
| `make logic-flow` | the calibration logic through the stock OpenROAD flow on sky130_fd_sc_hd, in build/logic_flow |
| `make bench BENCH=sensitivity CORNER=ss_hot` | one bench at one corner |
| `make signoff` | `signoff run signoff/terdiv.toml`, every bench at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make window` | the least tail current at the four ends at tt, ss_hot and ff_cold, outside CI |
| `make mismatch100` | 100 fixed-seed mismatch samples of the extracted core at ss_hot, outside CI |
| `make layout-picture` | draws the four layout pictures in doc/ from the GDS files with KLayout |
| `make plots` | the datasheet's curves (least amplitude against frequency, power against code, code against temperature), outside CI, with matplotlib from PyPI in build/venv |

CI runs `.ci/run`, which calls `make test`, `make layout` and `make extract`, then `signoff run` on signoff/core.toml, signoff/dac.toml, signoff/cml2cmos.toml and signoff/counter.toml (each drawn cell alone: DRC, LVS, extraction and its own rows) and on signoff/terdiv.toml (every row of the whole divider on the four extractions), and prints signoff/pending. It fails on any verdict other than SIGNOFF PASS or SIGNOFF OPEN in any of the five.

## Blocks

| Cell | File | Content |
|---|---|---|
| terdiv_core | spice/terdiv_core.spice, layout/terdiv_core.tcl | input stage (spice/terdiv_input.spice, layout/terdiv_input.tcl), prescaler (spice/terdiv_prescaler.spice, spice/terdiv_latch.spice, layout/terdiv_latch.tcl, layout/terdiv_latch_nor.tcl, layout/terdiv_latch_parts.tcl), mc level shifter (spice/terdiv_mc_shift.spice, layout/terdiv_mc_shift.tcl) |
| terdiv_cml2cmos | spice/terdiv_cml2cmos.spice, layout/terdiv_cml2cmos.tcl | three-mirror comparator and two clock inverters |
| terdiv_counter | spice/terdiv_counter.spice, layout/terdiv_counter.tcl | ripple counter (spice/terdiv_tspc.spice, spice/terdiv_msff.spice), swallow counter and mc logic (spice/terdiv_gates.spice) |
| terdiv_dac | spice/terdiv_dac.spice, layout/terdiv_dac.tcl | temperature-rising unit current, binary-weighted current-steering DAC with the calibration derate, i_tail, i_fixed from a flat Widlar stage, and i_conv |
| terdiv | spice/terdiv.spice | the four cells, included by the top-level benches |
| calibration | rtl/calibration.sv | calibration state machine |

Ripple stages 1 and 2 and the swallow flip-flops are TSPC. Stages 3 to 6 are static master-slave toggle flip-flops, because a TSPC stage loses its state during the 6 to 24 ns clock phases of the slow stages at ff and 125 C.

## Layout of the core

![terdiv_core layout](doc/terdiv_core_layout.png)

The core is 183 by 127 um, and signoff gives its area as 23,100 um2. The six latches stand in one row (M3, S3, M1, S1, M2, S2 from the left) as two cells of one outline, 20.5 by 37.5 um, with the same pin places: the plain latch four times and the merged latch twice. In each latch the input, hold and clock pairs are interleaved ABBA over two rows (the merged latch interleaves a, b and vref about one centre), with a dummy at each row end and substrate taps between the rows and down both sides. The loads stand beside the output trunks. Each clock has its own balanced tree on metal4 from the input stage to the six latches (51.4 um from the root to each flip-flop), 5 um from the other, and the q pair runs on two metal4 tracks 8.5 um apart. The input stage below the tree has its pair in ABBA with dummies, the coupling capacitor with fin on its top plate and the bypass capacitor on either side. The picture is drawn by `make layout-picture`.

| Port | Layer | Place |
|---|---|---|
| vdd | metal3 | left bus |
| vss | metal1 | bus under the clock tree |
| fin | metal4 | bottom edge |
| i_tail | metal3 | left edge |
| i_fixed | metal2 | left of the input stage |
| mc | metal3 | top edge |
| q_p, q_n | metal2 | right edge |

## Layout of the DAC

![terdiv_dac layout](doc/terdiv_dac_layout.png)

The DAC is 259.0 by 151.3 um. The sink units of the two nmos diodes (reference and unit, four each), of the base (12) and of the code branches (1, 2, 4 and 8) stand in one row of 35 columns, each a mirror (l = 4 um) under its self-cascode (l = 2 um), with a dummy column at each end. Every branch is spread symmetrically about the centre column, which holds bit 0, so the centroids of the base, the four code branches and both diodes coincide. The converter's sink units and the cascode bias unit stand beyond the right dummy. The Widlar stages are split into halves above and below the sink row, mirrored about the reference diode's centroid, and the flat stage of the unit current and its copy for i_fixed sit side by side and swap places between the halves. The six resistor segments (17, 20 and 20 kohm in two segments each) lie side by side below the array in the order a b c c b a. The pmos source units form one row above a bus of horizontal lines: the tail mirror's 6 reference, 5 output and 1 derate units interleaved, then the 12 i_fixed outputs with their diode in the middle, the 4 i_conv outputs with theirs, and the rising-current mirror, with dummies between the groups. Current switches, code inverters and the derate steering stand in a row between the bus and the sink array, right of the upper Widlar half, and every port is a line of the bus on metal2 at the right edge.

## Layout of the converter

![terdiv_cml2cmos layout](doc/terdiv_cml2cmos_layout.png)

The converter is 24.0 by 40.1 um, drawn with single-finger devices so that each group interleaves. From the bottom: the tail mirror (two bias units among the ten tail units, dummies at the ends), the input pair in ABBA with dummies, and one lvt pmos row with the two diode loads (two units each) and the 1:2 outputs to cmp and turn (four units each), interleaved about the middle with the cmp output at the centre. Above them stand the lvt nmos output mirror in ABBA between lvt dummies, beside the inverters' nmos, and the inverters' pmos in a well of their own, the first one lvt so that its trip point lies near the middle of cmp's swing. The comparator node stays short because its capacitance sets most of the delay. q_p, q_n and i_conv enter on metal2 at the left edge, pclk leaves on metal2 at the right, and vdd and vss are metal1 rails at the top and bottom.

## Layout of the counter

![terdiv_counter layout](doc/terdiv_counter_layout.png)

The counter is 199.5 by 27.1 um, one row of gate cells of a common height with shared vdd and vss rails, substrate and well taps under the rails, and an n-well along the row. Each gate of spice/terdiv_gates.spice, the TSPC cells and the static toggle is drawn once as a cell and placed as instances, and the decrement gates and the mc driver are drawn flat in the top cell. Inside a cell the devices stand in columns, an nmos and a pmos on one gate, and their stripes reach metal2 tracks below, between and above them. Between the cells each net has its own metal4 track over the row, reached on metal3, and the tracks of the decrement, load and mc nets lie nearest the row on a wider pitch to keep their coupling low. Both track assignments are tables in the script. Stage 1 stands among the four swallow flip-flops, with the 63 decode, the load and next-state gates, nonzero and the mc driver beside them, and pclk enters at the top onto the middle of its spine to the five TSPC clock inputs. vdd and vss are on metal1 and pclk on metal3, and the other ports are metal4 tracks that end at the left edge (div32, fout, sel0 to sel3) or the right edge (mc, hold4).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| fin | in | sine, 110 to 300 mV peak | VCO buffer output, 100 ohm source, AC-coupled inside |
| iref | in | 10 uA into the pin | reference current |
| code[3:0] | in | CMOS | tail code, i_tail = unit x (12 + code), unit about 2.6, 3.3 and 4.1 uA at -40, 27 and 125 C; 1:5 to each latch tail |
| sel[3:0] | in | CMOS | S, N = 256 + S |
| hold4 | in | CMOS, 1 = hold | holds the prescaler at divide by 4 and switches a sixth of i_tail off during calibration |
| fout | out | CMOS | one rising edge each N input periods |
| div32 | out | CMOS | ripple stage 3, fin / 32 while held |
| ref_clk, rst_n | in | CMOS | 20 MHz reference and reset of the calibration logic |
| target[7:0] | in | CMOS | expected div32 count in 32 reference cycles (135 at 2.7 GHz) |
| done, fail | out | CMOS | search finished; no code passed, or none was left as margin |

## Benches

Every bench finds its own calibrated code first. With hold4 high (derated), 2.7 GHz at 200 mV peak, it bisects over the code in four transients for the lowest code at which the prescaler clock (pclk) shows exactly 16 periods of four input periods each, and adds one. The bench then runs released. Signals enter through 100 ohm (fin) or 1 kohm (logic pins).

| Bench | Circuit | Runs in CI | Prints |
|---|---|---|---|
| divider | whole divider, 2.7 GHz, two output periods after the power-up frame | selects 0 and 15 at 4 corners | periods, mc_loop_ps |
| channels | whole divider, 2.45 GHz, select 0 then 1, 2, 4 or 8 at 140 ns | 4 at tt | error |
| power | whole divider, 2.45 GHz, mean supply current over one output period, each block's own supply pin | 1 at tt | power_mw, core_mw, shift_mw, conv_mw, dac_mw, count_mw |
| sensitivity | core, converter and DAC; amplitude bisection by 4 and by 5 | 4 corners | by4_mv, by5_mv with their failing amplitudes, worst_mv, input stage figures |
| input_load | same; Fourier of pin voltage and current (benches/scripts/input_load.tcl) | 4 corners | cin_ff, rin_ohm |
| mismatch | same, 20 fixed seeds | 20 at ss_hot | by4, by5 |
| fmax | same; frequency bisection at 200 mV | 1 at ss_hot | fmax_ghz |
| calibration | model fitted from core runs, logic on the model in Icarus, core at the chosen code (benches/scripts/calibration.tcl) | 4 corners | divides, search_cycles, code, bisection_code, codes_agree, failing_margin, the failing rate and count of every code below the lowest passing one, knee_floor_units, decision_units, model_margin_passing_pct, model_margin_below_pct |
| model_fmax | model fitted from core runs, its highest divide frequency at the calibrated code against the core's, released, and held and derated at the agreement codes (benches/scripts/model_fmax.tcl) | 4 corners | fmax_model_ghz, fmax_transistors_ghz, error_pct, agreement_code_N_pct, agreement_worst_pct, window_model_low_ghz, window_model_high_ghz, window_transistors_low_ghz, window_transistors_high_ghz |
| logic_bench | the calibration logic around the model in Icarus, 27 cases on parameter sets in tests/cases (benches/logic_bench.sv) | once, no corner | failures |
| logic_reset | the calibration logic in Icarus, outputs during and after reset (benches/logic_reset.sv) | once, no corner | unknowns |
| logic_flow | the stock OpenROAD flow on sky130_fd_sc_hd, slow and fast corners with a 5 % derate (flow/logic_flow.tcl) | once, no corner | setup_slack_ns, hold_slack_ns, violations |
| drift | core calibrated at each of the four ends of the range, dividing by 4 and by 5 at the other three | tt, ss_hot, ff_cold | twelve drift figures, the code at each end |
| conv_duty | drawn core, DAC and converter, pclk into the counters' five TSPC clock stages; held and derated at the lowest passing code of its own bisection, then released at the calibrated code, 2.7 GHz at 200 mV (benches/conv_duty.sp) | 4 corners, and ff_cold at 125 C and 1.62 V, ss_cold at 1.98 V | duty_held_pct, duty_released_pct, delay_held_ps, delay_released_ps |
| bias | DAC into the core, operating points | not run by signoff run | ratio_hot_cold, step_pct, derate_pct |
| core (signoff/core.toml) | drawn core with the DAC and converter schematics | 4 corners | core_divides, margin_high_mv, margin_low_mv, mc_margin_mv, shift_delay_ps |
| dac (signoff/dac.toml) | drawn DAC into a diode like the core's pin diode, every code at both hold4 states, and a sequence of code and hold4 steps | 4 corners | monotonic, dnl_worst_lsb, settle_worst_ns |
| dac_ratio (signoff/dac.toml) | same, i_tail at code 8 at -40 and 125 C (benches/dac_ratio.sp) | 20 samples each at tt, ss_hot and ff_cold | ratio_hot_cold |
| cml2cmos (signoff/cml2cmos.toml) | the conv_duty deck on the drawn converter, driven by the drawn core | 4 corners | conv_duty_pct (held), conv_duty_released_pct, conv_delay_ps (released) |
| counter (signoff/counter.toml) | drawn counter at 675 and 800 MHz through a copy of the converter's output inverters from a source with 100 ps edges, mc into the core's shifter, 10 fF on fout and 5 fF on div32 (benches/counter.sp) | 4 corners at each frequency | counter_counts, counter_mc_rise_ps, counter_mc_fall_ps, counter_mc_delay_ps |
| need (benches/crossings.toml) | core with a bench tail current | make window | need at the four ends |

The sensitivity and fmax searches simulate both ends of their range, and where the failing end still divides they move it (halving the amplitude, or a quarter more frequency) until a failure is seen, so each figure is a measured least amplitude or highest frequency, printed with the failing point beside it. The mismatch deck reads the threshold shift of one converter device in every transient and prints no figure if the draw moved, so that every transient of a sample simulates one die. The calibration and model_fmax benches fit the model at their corner from the same core runs (benches/scripts/model_fit.tcl). The bench rule's bisection gives the calibrated code c and the lowest passing code p = c - 1. The highest divide frequency at 200 mV at three codes at least two away from c (five and two below, three above) gives the smooth law, with the least amplitude at 2.45 GHz. The frequency search needs the low fit code to divide 1.5 GHz; where it does not, the next codes up to the middle one are tried, then those above the high one, and a fit with none of them stops the bench. Two held, derated searches bracket the decision: one at the high fit code to 0.3 %, which gives the derate, and one at the knee code p - 1, a scan down from 2.7 GHz in 4 % steps and a bisection to 0.3 %, which gives the knee's floor. Low-edge searches at the knee code (held, derated) and at the middle fit code (released) give the lowest divide frequency. The failing table is the prescaler output's rate at every code below p, held and derated with 2.7 GHz at 200 mV applied, each from one 250 ns transient over the 200 ns in which the logic counts a window (benches/lib/failing_rate.ctl); a run with no edge gives no figure unless the output stands still over that span. The calibration bench also prints the window count of the highest failing code and its distance outside target plus or minus 1 (calibration_failing_margin), and the model's held, derated margin to 2.7 GHz at p and at p - 1. It then runs the logic on the model at 2.7 GHz and 200 mV with target 135, checks the core by 4 and by 5 at the code that the logic chose, and prints whether that code equals the bisection's. A core that divides at no code the bisection tries gives divides = 0 and no model. model_fmax compares the model's highest divide frequency at c with the core's, released, found by the same search, and the model's held, derated highest frequency with the core's at the agreement codes: p, c and the highest code that is no fit code (14 where the fit takes 15), each searched to a 0.5 % bracket from ends at 0.97 and 1.02 of the model's figure, so that no start point is one of the fit's. It also prints the frequency window at 200 mV at c, released, from the model and from the core. Where the held part of the fit cannot be solved, model_fmax compares the released figure on the released law alone and leaves the agreement codes without a figure, with its reason.

## Model

model/terdiv_model.sv is a real-number model of the core and its tail DAC. At each change of its inputs it evaluates

    units   = (12 + code) x (1 - hold4 x derate)
    fmax    = fmax_fit x exp(alpha x + gamma x^2) x (amplitude / 0.2)^beta x knee,  x = ln(units / (12 + code_fit))
    knee    = 1 - (knee_floor / units)^20 above the floor, 0 at or below it
    fmin    = fmin_fit x (fmin_units / units)^fmin_power
    divides = amplitude >= amp_floor and fmin <= frequency <= fmax

The latch stops holding its state at low tail current, so the highest frequency falls off a knee near a floor of units, and at low current the core divides only in a band. The power 20 puts the whole fall within about a tenth of the floor's units, as the held, derated runs at ff_cold show (code 4 divides up to 2.389 GHz against 2.70 GHz from the smooth law, and code 5 up to 2.880 GHz). The fit divides its released points and its held, derated one by the knee at their units, so a low fit code near the floor is allowed for, and it stops where the floor would lie at or above the lowest released fit point, or where the units at which the model reaches 2.7 GHz held and derated lie below the lowest fit point. derate is the share of the units that the held prescaler loses, fitted from the held, derated search at the high fit code (`fit_at_floor` in benches/scripts/model_fit.tcl).

While it divides, pclk runs at fin / 4, or fin / 5 where the swallow counter sets mc, and the ripple and swallow counters give div32 and fout. While it fails, pclk runs at the rate measured on the core with 2.7 GHz at 200 mV applied, held and derated: one `fail_hz_K` for every code K below `lowest_passing_code`, 0 where the output stands still. A failing code at or above the lowest passing one runs at the rate of the code below it. model_fmax measures no failing table and reads its file with +dividing_only. The parameters are read from a file of `name = value` lines given by +model_params, and a missing, unknown, repeated, garbled or out-of-range entry is refused; benches/scripts/model_fit.tcl writes one for each corner, and tests/cases holds the sets of the logic bench and the tests. The model assumes a tail current that rises by one unit for each code, so the DAC fault tests/faults/dac_bits_swapped.patch, which swaps the weights of bits 2 and 3, moves model_agreement far outside its limit at every corner on a patched copy (see Results).

## Open items

signoff/pending lists no row of the specification. It lists two open items of the project's own: the CI time, 45.1 minutes against the 25 minutes planned for it, and the MC loop's spare at ss_cold, which the printed delays no longer show since the counter was drawn. Supply power at tt (8.084 mW) is over the plan's 7.5 mW budget and within the specification's 16 mW. The datasheet's three curves, `make mismatch100`, `make crossings` and the bias deck were not run again on this design, and the documents say which design each of them was drawn on. Design notes are in doc/failures.md, the reviews of the plan, the first cut, the signed-off design, the plan for the drawn DAC and converter and the divider with three blocks drawn in doc/design_review.rst, the crossings in doc/crossings.md and the datasheet in doc/datasheet.md.
