CONFIG := signoff/terdiv.toml
CORNER := tt

.PHONY: sim test logic-check signoff bench crossings mismatch100 clean

# division ratio of the whole divider at one corner
sim:
	signoff sim $(CONFIG) divider --corner $(CORNER)

test: logic-check
	tclsh tests/run.tcl

logic-check:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/calibration_check.vvp rtl/calibration.sv tests/calibration_check.sv
	vvp -n build/logic/calibration_check.vvp

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make bench BENCH=sensitivity CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ff_hot_high,ss_hot_lowrc,ss_cold_lowrc,ff_cold_highrc,ff_hot_highrc
DRIFT_CROSSINGS := tt_highrc,tt_lowrc,ss_hot_lowrc,ff_cold_highrc
crossings:
	signoff sim benches/crossings.toml sensitivity bias --corner $(CROSSINGS) -j 8 --out build/crossings/blocks
	signoff sim benches/crossings.toml divider --at select=15 --corner $(CROSSINGS) -j 8 --out build/crossings/divider
	signoff sim benches/crossings.toml drift --corner $(DRIFT_CROSSINGS) -j 8 --out build/crossings/drift

# 100 fixed-seed mismatch samples at ss_hot, outside CI
mismatch100:
	signoff sim $(CONFIG) mismatch --corner ss_hot --samples 100 -j 8 --out build/mismatch100

clean:
	rm -rf build
