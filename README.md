# terdiv

terdiv is the programmable feedback divider of a 2.4 GHz frequency synthesizer on SKY130. It divides the single-ended output of the VCO buffer by any modulus N = 256 + S from 256 to 271, with S set on four pins, and keeps dividing 2.7 GHz from 1.62 to 1.98 V and from -40 to 125 C. A CML 4/5 prescaler runs at the input frequency. Its loop flip-flops FF1 and FF3 take their NOR and AND gates as parallel input devices beside one mid-swing reference device, so every latch is three devices high at 1.62 V. A TSPC and static ripple counter, a 4-bit swallow counter, a tail-current DAC and a power-up calibration state machine complete the divider. At power-up the state machine steps the DAC code up from zero until the prescaler divides, then adds one code of margin, so each die runs at the least tail current that divides 2.7 GHz.

The circuit is designed at transistor level on the sky130A PDK and simulated in ngspice. The merged-gate flip-flop follows the D flip-flop with merged NAND gate of the 2.4 GHz single-ended-input divide-by-256 to 271 divider in 0.35 um CMOS (Microwave and Optical Technology Letters, vol. 48, 2006), section 2.1.

```
          +-------------+    clk    +---------------+  q   +----------+ pclk +---------------------+
fin ----->| input stage |---------->| 4/5 prescaler |----->| cml2cmos |----->| /64 ripple counter  |---> fout
 (100 ohm)| AC-coupled  |           | merged NOR/AND|      +----------+      | 4-bit swallow count |---> div32
          +-------------+           +---------------+                      +---------------------+
                 ^ i_fixed              ^ i_tail  ^ mc <------------------------------'   ^ sel[3:0], hold4
                 |                      |         
          +-------------------------------+      code[3:0]     +---------------------+
iref ---->| tail-current DAC              |<-------------------| calibration logic   |<--- ref, rst_n, target[7:0]
          +-------------------------------+                    +---------------------+
      terdiv_core = input stage + prescaler + mc shifter; the DAC also feeds i_conv to cml2cmos
```

## Results

Every figure below is from the schematic (the cells' SPICE netlists with junction areas and estimated wire loads; nothing is extracted yet), in the `signoff run signoff/terdiv.toml` of .ci/run on a clean clone of this design (only comments and this README have changed since that run), read from build/signoff/terdiv/spec/values.csv. Rows are the specification's, with the calibrated code of each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| divide_256, input periods per output period at 2.7 GHz | 255.95 to 256.05 | 256.000 | 256.000 | 256.000 | 256.000 |
| divide_271 | 270.95 to 271.05 | 271.000 | 271.000 | 271.001 | 271.001 |
| channels_typical, error after a change from select 0 (selects 1, 2, 4, 8) | -0.05 to 0.05 | 0.0002 at most | | | |
| sensitivity_by4 at 2.45 GHz (mV peak) | 110 or less | 13.8 | 36.3 | 13.8 | 25.0 |
| sensitivity_by5 (mV peak) | 110 or less | 17.5 | 13.8 | 13.8 | 32.5 |
| input_capacitance at 2.45 GHz (fF) | 60 or less | 45.7 | 45.8 | 47.8 | 45.2 |
| input_resistance (kohm) | 2 or more | 9.74 | 9.10 | 8.34 | 10.5 |
| supply_power at 2.45 GHz (mW) | 16 or less | 7.56 | | | |
| calibration_divides | 1 | 1 | 1 | 1 | 1 |
| calibration_cycles (reference cycles, Icarus) | 600 or less | 246 | 456 | 141 | 141 |
| mismatch_by4, mismatch_by5 (20 samples) | 1 in every sample | | 20 of 20 | | |
| stretch_sensitivity (mV peak) | 60 or less | 17.5 | | | |
| stretch_fmax at 200 mV (GHz) | 3.2 or more | | 2.8 (missed) | | |
| calibration_drift_cold_to_hot (project row) | 1 | 0 (missed) | 0 (missed) | | 0 (missed) |
| calibration_drift_hot_to_cold (project row) | 1 | 1 | 1 | | 1 |

The calibrated code is 6 at tt, 12 at ss_hot and 3 at ss_cold and ff_cold. At every corner the calibration logic, stepping up from code 0 on the core's pass or fail, chose the same code as the bisection of the benches. The least amplitudes are low because the prescaler oscillates freely near fin/4 at the calibrated current, so a weak input locks it. The search steps are 3.75 mV, and each figure is the lowest amplitude that passed.

The sensitivity deck also prints the input stage figures behind the sensitivity budget, at 50 mV and 2.45 GHz:

| Figure | Budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| loaded differential gain (clock over gate) | 2.8 or more | 3.39 | 3.12 | 3.96 | 3.33 |
| coupling (gate over source EMF) | 0.9 or more | 0.93 | 0.94 | 0.93 | 0.93 |
| clock common mode below vdd (V) | 0.5 to 0.6 at nominal resistance | 0.54 | 0.64 | 0.60 | 0.46 |
| data common mode above clock common mode (V) | 0.3 or more | 0.43 | 0.46 | 0.49 | 0.37 |
| FF1 master tail VDS, least (V) | 0.15 or more at the slow corners | 0.45 | 0.17 | 0.18 | 0.74 |

The calibration_drift_cold_to_hot row is the project's own and is not met: a core calibrated at -40 C and 1.98 V takes code 2 (3 at ff), while at 125 C and 1.62 V its lowest passing code is 10 (tt) or 11 (ss and ff). The code therefore has to be searched again after a temperature change, and how far the temperature may move after calibration is not stated yet.

## Use

The project needs the `signoff` command, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45, Icarus Verilog, tclsh and the sky130A PDK under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make sim` | runs the whole divider at the typical corner and prints the input periods per output period, for select 0 and select 15 |
| `make test` | the project's own tests: the calibration logic check in Icarus and the tests of the measurement code |
| `make bench BENCH=sensitivity CORNER=ss_hot` | one bench at one corner |
| `make signoff` | `signoff run signoff/terdiv.toml`, every bench at every corner (about 30 minutes on 8 cores) |

CI runs `.ci/run`, which calls `make test`, then `signoff run signoff/terdiv.toml` whole, and prints signoff/pending.

## Blocks

| Cell | File | Content |
|---|---|---|
| terdiv_core | spice/terdiv_core.spice | input stage (spice/terdiv_input.spice), prescaler (spice/terdiv_prescaler.spice, spice/terdiv_latch.spice), mc level shifter (spice/terdiv_mc_shift.spice) |
| terdiv_cml2cmos | spice/terdiv_cml2cmos.spice | three-mirror comparator and two clock inverters |
| terdiv_counter | spice/terdiv_counter.spice | ripple counter (spice/terdiv_tspc.spice, spice/terdiv_msff.spice), swallow counter and mc logic (spice/terdiv_gates.spice) |
| terdiv_dac | spice/terdiv_dac.spice | binary-weighted current-steering DAC, i_tail, i_fixed and i_conv |
| terdiv | spice/terdiv.spice | the four cells, included by the top-level benches |
| calibration | rtl/calibration.sv | calibration state machine |

Ripple stages 1 and 2 and the swallow flip-flops are TSPC. Stages 3 to 6 are static master-slave toggle flip-flops, because a TSPC stage loses its state during the 6 to 24 ns clock phases of the slow stages at ff and 125 C.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| fin | in | sine, 60 to 300 mV peak | VCO buffer output, 100 ohm source, AC-coupled inside |
| iref | in | 10 uA into the pin | reference current |
| code[3:0] | in | CMOS | tail code, i_tail = 3 uA x (12 + code) into the core, 1:5 to each latch tail |
| sel[3:0] | in | CMOS | S, N = 256 + S |
| hold4 | in | CMOS, 1 = hold | holds the prescaler at divide by 4 during calibration |
| fout | out | CMOS | one rising edge each N input periods |
| div32 | out | CMOS | ripple stage 3, fin / 32 while held |
| ref, rst_n | in | CMOS | 20 MHz reference and reset of the calibration logic |
| target[7:0] | in | CMOS | expected div32 count in 32 reference cycles (135 at 2.7 GHz) |
| done, fail | out | CMOS | search finished; no code passed, or none was left as margin |

## Benches

Every bench finds its own calibrated code first. With hold4 high, 2.7 GHz at 200 mV peak, it bisects over the code in four transients for the lowest code at which the prescaler clock (pclk) shows exactly 16 periods of four input periods each, and adds one. Signals enter through 100 ohm (fin) or 1 kohm (logic pins).

| Bench | Circuit | Runs in CI | Prints | Longest run in CI |
|---|---|---|---|---|
| divider | whole divider, 2.7 GHz, two output periods after the power-up frame | selects 0 and 15 at 4 corners | periods | 7.8 min |
| channels | whole divider, 2.45 GHz, select 0 then 1, 2, 4 or 8 at 140 ns | 4 at tt | error | 6.5 min |
| power | whole divider, 2.45 GHz, mean supply current over one output period | 1 at tt | power_mw | 4.1 min |
| sensitivity | core, converter and DAC; amplitude bisection by 4 and by 5 | 4 corners | by4_mv, by5_mv, worst_mv, input stage figures | 2.5 min |
| input_load | same; Fourier of pin voltage and current (benches/scripts/input_load.tcl) | 4 corners | cin_ff, rin_ohm | 0.8 min |
| mismatch | same, 20 fixed seeds | 20 at ss_hot | by4, by5 | 0.8 min |
| fmax | same; frequency bisection at 200 mV | 1 at ss_hot | fmax_ghz | 1.8 min |
| calibration | core per code, logic in Icarus, core at the chosen code (benches/scripts/calibration.tcl) | 4 corners | divides, search_cycles, code | 1.3 min |
| drift | core calibrated at one end of the range, dividing at the other | tt, ss_hot, ff_cold | drift_cold_to_hot, drift_hot_to_cold | 1.2 min |

These times were taken with eight runs at a time on 8 cores. The whole .ci/run took 18 minutes, the planted fault included. The mismatch deck reads the threshold shift of one prescaler device in every transient and prints no figure if the draw moved, so that every transient of a sample simulates one die.

The calibration bench runs ngspice on the core at each code from 0 up to the first that passes, gives that table to the calibration logic in Icarus (benches/calibration_harness.sv), and checks the core by 4 and by 5 at the code that the logic chose. Until the real-number model exists, search_cycles comes from this Icarus run.

## Open items

signoff/pending lists every figure that is not met and every part of the specification that is not built yet: the layout of the core, the real-number model, the logic bench, reset test and flow, three of the four planted faults, the crossing runs and the datasheet. The planted fault that exists (tests/faults/replica_full_tail.patch) gives the swing-reference replica of the prescaler a whole tail current, and the faults check of the sign-off run finds that the calibration_divides row fails with it. The first-cut design notes are in doc/failures.md and the review of the plan in doc/design_review.rst.
