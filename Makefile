CONFIG := signoff/terdiv.toml
CORNER := tt

.PHONY: sim test logic-check logic-flow signoff bench crossings window mismatch100 layout extract layout-picture plots clean

# division ratio of the whole divider at one corner
sim:
	signoff sim $(CONFIG) divider --corner $(CORNER)

test: logic-check
	tclsh tests/run.tcl

logic-check:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/calibration_check.vvp rtl/calibration.sv tests/calibration_check.sv
	vvp -n build/logic/calibration_check.vvp

# the calibration logic through the stock flow, in build/logic_flow
logic-flow:
	tclsh flow/logic_flow.tcl

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make bench BENCH=sensitivity CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI; a missed row
# does not stop the other runs
CROSSINGS := ss_cold_high,ff_hot_low,ff_hot_high,ss_hot_lowrc,ss_cold_lowrc,ff_cold_highrc,ff_hot_highrc
DRIFT_CROSSINGS := tt_highrc,tt_lowrc,ss_hot_lowrc,ff_cold_highrc
crossings:
	-signoff sim benches/crossings.toml sensitivity bias --corner $(CROSSINGS) -j 8 --out build/crossings/blocks
	-signoff sim benches/crossings.toml divider --at select=15 --corner $(CROSSINGS) -j 8 --out build/crossings/divider
	-signoff sim benches/crossings.toml drift --corner $(DRIFT_CROSSINGS) -j 8 --out build/crossings/drift

# least tail current at the four ends of the range at each process, outside CI
window:
	signoff sim benches/crossings.toml need --corner tt,ss_hot,ff_cold -j 3 --out build/window

# 100 fixed-seed mismatch samples at ss_hot, outside CI
mismatch100:
	signoff sim $(CONFIG) mismatch --corner ss_hot --samples 100 -j 8 --out build/mismatch100

# layout, one Magic script per drawn cell, the core's parts before the core; the counter's
# script draws its gate cells before placing them
LAYOUT_CELLS := terdiv_latch terdiv_latch_nor terdiv_input terdiv_mc_shift terdiv_core terdiv_dac terdiv_cml2cmos terdiv_counter
DRAWN_CELLS := terdiv_core terdiv_dac terdiv_cml2cmos terdiv_counter
MERGED_CELLS := terdiv_core terdiv_dac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	for cell in $(DRAWN_CELLS); do rm -f build/layout/$$cell.gds; done
	for cell in $(LAYOUT_CELLS); do $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 || exit 1; done
	for cell in $(DRAWN_CELLS); do test -s build/layout/$$cell.gds || exit 1; done

# the core's and the DAC's extractions with their fingers merged, the netlists that the
# configurations simulate; signoff extract stops where a layout does not match its schematic
extract:
	for cell in $(MERGED_CELLS); do rm -f build/layout/$${cell}_merged.spice; done
	for cell in $(MERGED_CELLS); do \
	  signoff extract layout/extract.toml $$cell && \
	  tclsh layout/merge_fingers.tcl build/extracted/$$cell.spice build/layout/$${cell}_merged.spice || exit 1; \
	done

# pictures of the drawn cells for the documents, outside CI
layout-picture: layout
	for cell in $(DRAWN_CELLS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# curves of the datasheet, outside CI; a sweep point that fails is drawn as a failure
PLOT_FREQUENCIES := 0.5,0.75,1,1.5,2,2.45,2.7,3,3.25,3.5
PLOT_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
PLOT_TEMPERATURES := -40,-7,27,60,93,125
PLOT_PYTHON := build/venv/bin/python
plots:
	$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || (python3 -m venv build/venv && build/venv/bin/pip install matplotlib)
	mkdir -p build/plots
	signoff sim benches/plots.toml sensitivity_frequency --corner tt,ss_hot,ff_cold --at fin_ghz=$(PLOT_FREQUENCIES) -j 3 --out build/plots/sensitivity 2>&1 | tee build/plots/sensitivity.log
	signoff sim benches/plots.toml code_temperature --corner tt,ss_nominal,ff_nominal --at temp=$(PLOT_TEMPERATURES) -j 3 --out build/plots/temperature 2>&1 | tee build/plots/temperature.log
	signoff sim benches/plots.toml power_code --corner tt --at code=$(PLOT_CODES) -j 3 --out build/plots/power 2>&1 | tee build/plots/power.log
	$(PLOT_PYTHON) doc/plots/draw.py --runs build/plots --out doc --frequencies $(PLOT_FREQUENCIES) --codes $(PLOT_CODES) --temperatures=$(PLOT_TEMPERATURES)

clean:
	rm -rf build
