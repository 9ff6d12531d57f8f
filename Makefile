# cendel

SIGNOFF ?= signoff
CONFIG  := signoff/cendel.toml
BLOCK_BENCHES := ota_dc ota_ac settle trim_ref startup trim

.PHONY: all rtl tt corners test check clean

all: rtl

# compile the calibration logic for d_cosim
rtl: build/rtl/cendel_cal.vvp

build/rtl/cendel_cal.vvp: rtl/cendel_cal.sv benches/cendel_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cendel_cal.sv benches/cendel_cal_cosim.sv

# whole circuit at tt
tt: rtl
	$(SIGNOFF) sim $(CONFIG) mod_tt --corner tt
	$(SIGNOFF) sim $(CONFIG) mod_run --corner tt

# block benches at the three corners
corners: rtl
	for bench in $(BLOCK_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

test:
	tclsh tests/test_measure.tcl
	tclsh tests/test_trimsweep.tcl
	tclsh tests/test_ngspice.tcl

# what CI runs
check: rtl test
	@echo "pending rows:"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
