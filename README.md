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
                   terdiv_core = input stage + prescaler + mc shifter
```

## Results

RESULTS_TABLE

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

BENCH_TABLE

The calibration bench runs ngspice on the core at each code from 0 up to the first that passes, gives that table to the calibration logic in Icarus (benches/calibration_harness.sv), and checks the core by 4 and by 5 at the code that the logic chose. Until the real-number model exists, search_cycles comes from this Icarus run.

## Open items

signoff/pending lists every figure that is not met and every part of the specification that is not built yet: the layout of the core, the real-number model, the logic bench, reset test and flow, and two of the planted faults. The first-cut design notes are in doc/failures.md and the review of the plan in doc/design_review.rst.
