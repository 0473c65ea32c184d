CONFIG := signoff/terdiv.toml
CORNER := tt

.PHONY: sim test logic-check signoff bench crossings clean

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

clean:
	rm -rf build
