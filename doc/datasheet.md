# terdiv datasheet

terdiv is the programmable feedback divider of a 2.4 GHz frequency synthesizer on SKY130. It divides the single-ended VCO buffer output by N = 256 + S, where S (0 to 15) is set on sel[3:0], and it divides 2.7 GHz from 1.62 to 1.98 V and from -40 to 125 C. An AC-coupled input stage turns the input into a differential clock for a CML 4/5 prescaler, whose loop flip-flops take their NOR and AND gates as parallel input devices, so every latch is three devices high. A CML-to-CMOS converter drives a 64-step ripple counter and a 4-bit swallow counter. The prescaler tail current comes from a 4-bit DAC whose unit current rises with temperature. At power-up a calibration state machine steps the DAC code up from zero until the prescaler divides 2.7 GHz by 4 and then adds one code, so each die runs at the least tail current that divides.

## Block diagram

```
             +-------------+  clk   +---------------+  q  +----------+ pclk +----------------------+
fin -------->| input stage |------->| 4/5 prescaler |---->| cml2cmos |----->| /64 ripple counter   |---> fout
 (100 ohm)   | AC-coupled  |        | merged NOR/AND|     +----------+      | 4-bit swallow counter|---> div32
             +-------------+        +---------------+                       +----------------------+
                    ^ i_fixed          ^ i_tail   ^ mc <----------------------------'   ^ sel[3:0], hold4
                    |                  |
             +-------------------------------+  code[3:0]  +-------------------+
iref ------->| tail-current DAC              |<------------| calibration logic |<--- ref_clk, rst_n, target[7:0]
             +-------------------------------+             +-------------------+
                                                 div32 ---------->^     hold4, done, fail
```

The core (input stage, prescaler and MC level shifter), the DAC, the converter and the counter are drawn in Magic, and the calibration logic is synthesizable SystemVerilog.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply for the analog cells and the logic |
| fin | in | sine, 300 mV peak or less, 100 ohm source | divider input, AC-coupled inside the core |
| iref | in | 10 uA into the pin | reference current of the DAC |
| sel[3:0] | in | CMOS | S, the modulus is 256 + S |
| fout | out | CMOS | one rising edge every N input periods |
| div32 | out | CMOS | ripple stage 3, fin / 32 while hold4 is high |
| ref_clk | in | CMOS, 20 MHz | reference clock of the calibration logic |
| rst_n | in | CMOS, low active | reset of the calibration logic, released to start a search |
| target[7:0] | in | CMOS | expected div32 count in 32 reference cycles, fin / f(ref_clk) |
| code[3:0] | internal | CMOS | tail code from the calibration logic to the DAC |
| hold4 | internal | CMOS, high = hold | holds the prescaler at divide by 4 and switches a sixth of the tail current off |
| done | out | CMOS | the search has ended |
| fail | out | CMOS | no code passed, or the first passing code was 15 |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input frequency at calibration | | 2.7 | | GHz |
| Input amplitude, peak, behind 100 ohm | 110 | 200 | 300 | mV |
| Reference current iref | | 10 | | uA |
| Reference clock ref_clk | | 20 | | MHz |
| Select S | 0 | | 15 | |

The minimum input amplitude is the specification's sensitivity limit at 2.45 GHz. The input frequency over which the divider works after calibration is given by the sensitivity curve below.

## Calibration

The search runs once after rst_n is released and follows these steps:

1. The logic starts at code 0 with hold4 high. The prescaler is held at divide by 4 and a sixth of the tail current is switched off.
2. A 9-bit Gray counter clocked by div32 is sampled through a two-flop synchronizer. The difference of two samples 32 reference cycles apart is the window count.
3. A window passes when its count is within one of target. A failing window steps the code, and the next window starts once i_tail has settled.
4. Two passing windows in a row at one code end the search. The code is raised by one, and two cycles later hold4 falls and done rises, so the divide-by-5 cycles start at the settled current.
5. A failing window at code 15, or a first pass at code 15, ends the search with fail high, code 15 and hold4 low.

Because hold4 is released after the search, the running current exceeds the least passing one by the derate (16.6 %) plus one code step, and that margin carries the die over later changes of temperature and supply. The code stays frozen until the next reset.

| Interval | Reference cycles |
|---|---|
| reset release to the start of the first window | 5 |
| one window | 32 |
| one failing code (window, synchronizer, step and settling) | 35 |
| two passing windows | 64 |
| last step to hold4 low and done high | 2 |
| whole search, lowest passing code k from 0 to 14 | 71 + 35 k |
| longest search, ending with fail | 564 |

At 20 MHz the longest search lasts 28.2 us, within the specification's 600 cycles. With target = 135 the search calibrates for 2.7 GHz.

At a failing code the prescaler does not run free near fin / 4. Held and derated with 2.7 GHz at 200 mV applied, every code below the lowest passing one counts well outside target: it divides by 5 (108 counts a window), gives a mixed or slower output, or stands still (0 counts). The window counts from code 0 up are 0, 0, 108, 108 and 119.3 at tt, 0, 0, 98.9, 104.3, 108, 108, 108 and 129.0 at ss_hot, 0, 0, 99.9, 104.3, 108, 108 and 113.6 at ss_cold, and 0, 0, 0, 114.3 and 120.0 at ff_cold. The highest failing code therefore lies 5.0 counts or more outside target plus or minus 1, and the model, which takes a rate for every failing code, fails every window at those codes. The search then takes 71 + 35 k cycles, with k the lowest code that passes on the model: 246 at tt and ff_cold, 351 at ss_hot and 316 at ss_cold. With its knee and the derate fitted at each corner (16.4, 15.6, 15.9 and 15.6 % of the units at tt, ss_hot, ss_cold and ff_cold), the logic chose the bisection's code at every corner (6, 9, 8 and 6). Held and derated, the model passes 2.7 GHz at the lowest passing code by 4.12, 4.97, 1.26 and 8.95 % and fails it at the code below by 4.55, 0.24, 4.55 and 11.54 % at tt, ss_hot, ss_cold and ff_cold (calibration bench), so the thinnest decision is at ss_hot, where the transistors at that code below divide up to 2.693 GHz. The logic bench case pass_then_fail_14, in which code 14 passes one window and fails the next and code 15 then passes with no margin left, ends with fail after 596 cycles, the longest search of the logic.

## Typical curves

![least amplitude against input frequency](sensitivity_vs_frequency.png)

*Least source amplitude (peak, behind 100 ohm) that divides by 4 and by 5, the larger of the two, against input frequency at the calibrated code, at tt, ss_hot and ff_cold. Crosses mark frequencies that do not divide at 300 mV. Run `make plots`, bench sensitivity_frequency of benches/plots.toml, on the extracted core with the DAC and converter schematics, on the design of commit cf4c300 (2026-12-24), before i_fixed followed the load resistors. It has not been run again since.*

Each point is the least passing amplitude of a bisection between 300 mV and 10 mV, with a failing amplitude at most 9.1 mV below it. At 200 mV the core divides over these input frequencies:

| Corner | Divides at 200 mV | Fails at 300 mV |
|---|---|---|
| tt | 0.75 to 3.5 GHz | 0.5 GHz |
| ss_hot | 0.5 to 3.0 GHz | 3.25 and 3.5 GHz |
| ff_cold | 1.0 to 3.5 GHz | 0.5 and 0.75 GHz |

The window common to the three corners is 1.0 to 3.0 GHz.

On the present design the model_fmax bench measures the window at 200 mV at the calibrated code, released, on the transistors and on the model fitted at that corner: 0.491 to 3.507 GHz against 0.612 to 3.544 GHz at tt, 0.274 to 3.175 against 0.242 to 3.190 GHz at ss_hot, 0.614 to 3.282 against 0.659 to 3.288 GHz at ss_cold, and 0.940 to 3.939 against 0.926 to 3.900 GHz at ff_cold (clean-clone run of commit 2f7d809). The model's high edge lies within 1.1 % of the transistors', and its low edge, a power of the units through two low-edge searches, within 25 %. Below it the loop divides by 3 at tt, and at ff_cold the prescaler output stops toggling. Above it at ss_hot the loop divides by 5 with mc low. The dip near 3 GHz at tt is the prescaler's own free-running frequency, where a small input locks it.

![supply power against tail code](power_vs_code.png)

*Supply power of the whole divider against the tail code at tt, 2.45 GHz and 200 mV, select 0, averaged over one output period with hold4 low. The dashed line is the calibrated code at tt. Run `make plots`, bench power_code of benches/plots.toml, on the extracted core with the DAC, converter and counter schematics, on the design of commit cf4c300 (2026-12-24), before the shifter and converter were cut. It has not been run again since.*

On that design each code adds 0.236 mW, from 7.64 mW at code 1 to 10.94 mW at code 15, and the calibrated code 6 draws 8.83 mW. The present design draws 7.405 mW at code 6 (power bench, in the table below). At code 0 the divider does not divide 2.45 GHz (304 input periods per output period).

![calibrated code against temperature](code_vs_temperature.png)

*Calibrated code (bench rule, lowest code that divides 2.7 GHz by 4 at 200 mV with the derate, plus one) against temperature at 1.8 V, for tt, ss with high passives and ff with low passives. Run `make plots`, bench code_temperature of benches/plots.toml, on the extracted core with the DAC and converter schematics, on the design of commit cf4c300 (2026-12-24). It has not been run again since.*

The code moves by at most one step from -40 to 125 C at each process (6 to 7 at tt, 7 to 8 at ss, 5 to 6 at ff), because the unit current rises with temperature. Every code in the sweep leaves at least seven codes below 15.

## Electrical characteristics

The figures are those of the clean-clone run of .ci/run on commit 2f7d809 on 2026-12-25, read from build/signoff/*/spec/values.csv and the bench logs, each at the calibrated code of its corner. Source "extraction" means the Magic extractions of the core and the DAC (capacitance only, fingers of each parallel group merged, built by `make layout extract`) and signoff's extractions of the converter and the counter. Source "model" means the real-number model fitted at that corner in the same run, and "logic" an event simulation or the stock flow. The run named is the bench of that configuration.

| Parameter | Conditions | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Input periods per output period, S = 0 | 2.7 GHz, 200 mV | 256 (255.95 to 256.05) | 256.0005 | 256.0002 | 256.0002 | 256.0002 | extraction | divider |
| Input periods per output period, S = 15 | 2.7 GHz, 200 mV | 271 (270.95 to 271.05) | 271.0004 | 271.0004 | 271.0004 | 271.0004 | extraction | divider |
| Period error after a change from S = 0 to 1, 2, 4, 8 | 2.45 GHz, 200 mV | -0.05 to 0.05 | 0.00002 to 0.00017 | | | | extraction | channels |
| Sensitivity, divide by 4 | 2.45 GHz, least peak amplitude behind 100 ohm | 110 mV max | 28.75 mV | 17.5 mV | 13.75 mV | 43.75 mV | extraction | sensitivity |
| Sensitivity, divide by 5 | 2.45 GHz | 110 mV max | 36.25 mV | 21.25 mV | 17.5 mV | 43.75 mV | extraction | sensitivity |
| Sensitivity at ff, 125 C, 1.62 V, low passives | 2.45 GHz, 20 fixed seeds, by 4 and by 5 | 110 mV max | | | | 70 to 92.5 mV, 77.5 to 100 mV | extraction | sensitivity |
| Input capacitance, parallel | 2.45 GHz, 200 mV | 60 fF max | 54.47 fF | 54.15 fF | 55.07 fF | 54.53 fF | extraction | input_load |
| Input resistance, parallel | 2.45 GHz, 200 mV | 2 kohm min | 9.09 kohm | 9.67 kohm | 8.62 kohm | 9.09 kohm | extraction | input_load |
| Supply power | 1.8 V, 2.45 GHz, 200 mV, S = 0 | 16 mW max | 8.084 mW | | | | extraction | power |
| Calibrated code divides by 4 and by 5 | 2.7 GHz, 200 mV, code chosen by the logic | 1 | 1 | 1 | 1 | 1 | extraction | calibration |
| Calibrated code | logic on the model; bisection on the transistors | 13 max (budget) | 6; 6 | 9; 9 | 8; 8 | 6; 6 | model, extraction | calibration |
| Logic code equals the bisection's | | 1 | 1 | 1 | 1 | 1 | model, extraction | calibration |
| Window count of the highest failing code | held and derated, 2.7 GHz, 200 mV; distance outside 134 to 136 | 3 counts min | 119.3; 14.8 | 129.0; 5.0 | 113.6; 20.4 | 120.0; 14.0 | extraction | calibration |
| Calibration search | 20 MHz reference, target 135 | 600 cycles max | 246 | 351 | 316 | 246 | model | calibration |
| Mismatch, divide by 4 and by 5 | 20 fixed seeds, 1.62 V, 125 C | 20 of 20 | | 20 of 20 | | | extraction | mismatch |
| Highest divide frequency, model against transistors | 200 mV, calibrated code | 10 % max | 1.05 % | 0.47 % | 0.16 % | 0.97 % | model, extraction | model_fmax |
| Held, derated highest divide frequency, model against transistors | 200 mV, lowest passing code, calibrated code and highest code off the fit, worst | 5 % max (project) | 1.03 % | 1.17 % | 0.10 % | 2.13 % | model, extraction | model_fmax |
| Frequency window at 200 mV, transistors | calibrated code, released | | 0.491 to 3.507 GHz | 0.274 to 3.175 GHz | 0.614 to 3.282 GHz | 0.940 to 3.939 GHz | extraction | model_fmax |
| Frequency window at 200 mV, model | calibrated code, released | | 0.612 to 3.544 GHz | 0.242 to 3.190 GHz | 0.659 to 3.288 GHz | 0.926 to 3.900 GHz | model | model_fmax |
| Highest divide frequency, transistors | 200 mV, calibrated code, bracket of 1.5 % | | 3.51 GHz | 3.17 GHz | 3.28 GHz | 3.94 GHz | extraction | model_fmax |
| Calibrated at one end of -40 to 125 C and 1.62 to 1.98 V, divides by 4 and by 5 at each other end | 2.7 GHz, 200 mV, 12 cases | 1 each | all 12 | all 12 | | all 12 | extraction | drift |
| MC input margin of FF3 against vref | 2.7 GHz, by 5 released and by 4 held | 60 mV min | 91.1 mV | 134.1 mV | 80.2 mV | 71.1 mV | extraction | core (signoff/core.toml) |
| MC loop, pclk edge to mc_n settled within a tenth of its step | 2.7 GHz, S = 15 | | 744 ps | 989 ps | 1041 ps | 510 ps | extraction | divider |
| Converter delay, q_p falling to pclk rising | 2.7 GHz, 200 mV, drawn core released at the calibrated code | 520 ps max (project) | 450 ps | 503 ps | 483 ps | 408 ps | extraction | conv_duty, cml2cmos (signoff/cml2cmos.toml) |
| pclk duty cycle, held | 2.7 GHz, 200 mV, drawn core held and derated at the lowest passing code, into the counters' clock stages | 40 to 60 % (project) | 50.8 % | 55.0 % | 56.5 % | 44.2 % | extraction | conv_duty |
| pclk duty cycle, released | 2.7 GHz, 200 mV, drawn core released at the calibrated code | 40 to 60 % (project) | 48.8 % | 53.4 % | 51.8 % | 43.2 % | extraction | conv_duty |
| pclk duty cycle at the crossings, held and released | ss, -40 C, 1.98 V, high passives; ff, 125 C, 1.62 V, low passives | 40 to 60 % (project) | | | 49.6 %, 49.1 % | 55.0 %, 48.1 % | extraction | conv_duty |
| Counter, 64 pclk periods a frame with mc high for exactly S of them | 675 and 800 MHz through the converter's output inverters, S = 0 and 15 | 1 (project) | 1 | 1 | 1 | 1 | extraction | counter (signoff/counter.toml) |
| Counter, pclk to mc rising and falling | 675 MHz | | 330 ps, 439 ps | 487 ps, 639 ps | 485 ps, 657 ps | 236 ps, 311 ps | extraction | counter |
| Logic bench failures | 27 cases on the model | 0 | 0 | | | | logic | logic_bench |
| Unknown outputs after reset | Icarus | 0 | 0 | | | | logic | logic_reset |
| Setup slack, routed logic | ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | 0 ns min | 0.996 ns | | | | logic | logic_flow |
| Hold slack, routed logic | same | 0 ns min | 0.105 ns | | | | logic | logic_flow |
| Routing and antenna violations | | 0 | 0 | | | | logic | logic_flow |
| Stretch: sensitivity | 2.45 GHz, worse of by 4 and by 5 | 60 mV max | 36.25 mV | | | | extraction | sensitivity |
| Stretch: highest divide frequency | 200 mV, by 4 and by 5, 6-step search | 3.2 GHz min | | 3.2 GHz | | | extraction | fmax |

The ss_cold column of the drift rows is empty because each drift deck sets its own temperature and supply at both ends of the range, so ss_cold would repeat ss_hot. The two highest divide frequencies at ss_hot differ by their searches: the fmax bench steps 6 times between 2.4 and 5.6 GHz, and model_fmax closes to a bracket of 1.5 % between the fit codes' figures.

The supply power splits into the core (5.504 mW), the MC shifter (0.270 mW), the converter (1.237 mW), the DAC (0.654 mW) and the counter (0.402 mW). The loaded input stage gain at 2.45 GHz is 2.60, 2.24, 2.82 and 2.74 at tt, ss_hot, ss_cold and ff_cold, and the coupling 0.92 to 0.93 (sensitivity). On the DAC's extraction (signoff/dac.toml) i_tail rises at every code step with a largest step error of 0.008 steps, settles within 1 % in 16.0 ns or less after each code step and after hold4 falls, and its ratio from -40 to 125 C at code 8 is 1.550 to 1.650 over 20 fixed-seed samples at tt, 1.537 to 1.648 at ss_hot and 1.566 to 1.656 at ff_cold. The derate is 16.6 % of the released tail current and the code step at the highest selectable code 3.9 to 4.1 % (bias deck, `make bench BENCH=bias`, on the design of commit 3657180, not run again since).

### Mismatch, 100 samples

`make mismatch100` ran 100 fixed seeds of the extracted core at ss_hot outside CI, on the design of commit f913f42, before the shifter, converter and i_fixed changes, and has not been run since. Every sample divided 2.7 GHz by 4 and by 5 at its own calibrated code, which ranged from 7 to 12 (standard deviation 1.1 codes). No sample failed.

## Layout

![terdiv_core layout](terdiv_core_layout.png)

The core measures 183 by 127 um. Its six latches stand in one row, and each clock phase reaches them through its own balanced tree on metal4.

![terdiv_dac layout](terdiv_dac_layout.png)

The DAC measures 259.0 by 151.3 um. Its sink units stand in one common-centroid row with the reference and unit diodes, the Widlar stages are split about the reference diode's centroid, and the pmos source units are interleaved in one row with dummies.

![terdiv_cml2cmos layout](terdiv_cml2cmos_layout.png)

The converter measures 24.0 by 40.1 um, with its input pair in ABBA and its diode loads and 1:2 output mirrors interleaved in one lvt pmos row.

![terdiv_counter layout](terdiv_counter_layout.png)

The counter measures 199.5 by 27.1 um, one row of gate cells on shared rails, with stage 1, the 63 decode, the load gates and the swallow flip-flops side by side and pclk reaching the five TSPC clock inputs from the middle of one spine.

The pictures are drawn by `make layout-picture`.
