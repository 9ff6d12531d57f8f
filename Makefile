# cendel

SIGNOFF ?= signoff
CONFIG  := signoff/cendel.toml
BLOCK_BENCHES := ota_dc ota_ac settle trim_ref startup trim

.PHONY: all rtl tt corners trst cal flow logic_fine datasheet model sndr mc crossings ota_layout sim_netlists test check clean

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

# minimum reset time at the slowest corner
trst: rtl
	$(SIGNOFF) sim $(CONFIG) trst --corner ss_cold

# whole circuit at tt in bypass at code CODE, 0.3 V DC in
cal: rtl sim_netlists
	@test -n "$(CODE)" || { echo "give the trim code: make cal CODE=N"; exit 1; }
	@rm -rf build/cal
	-CENDEL_CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) mod_tt --corner tt --out build/cal
	@echo "code $(CODE): the rows above are written for code 32, and the DC error includes the offset at code $(CODE)"
	@log=build/cal/spec/mod_tt/tt/command.log; \
	grep -q '^code_read = ' $$log && grep -q '^dc_error_mv = ' $$log || { echo "the cal run printed no figures"; exit 1; }; \
	grep -h '^\(code_read\|dc_value_mv\|dc_error_mv\|model_dc_value_mv\) =' $$log

# trim rows and the amplifier's offset over 30 mismatch samples at tt
mc: rtl sim_netlists
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 --out build/mc; \
	status=$$?; tclsh benches/mc_spread.tcl build/mc/spec/values.csv && exit $$status

# each block's shortest bench at the crossing corners, outside CI
CROSSINGS := ss_hv_cold,ff_lv_hot,ss_passive_bcs,ff_passive_wcs

crossings: rtl sim_netlists
	$(SIGNOFF) sim benches/crossings.toml ota_dc ota_ac settle startup trim_ref --corner $(CROSSINGS) -j 2 --out build/crossings

# model parameters from block simulations, calibration and SNDR at the three corners
model: rtl
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out build/model

# SNDR at each corner, and the spectrum of the worst corner's record
sndr: model
	@worst=""; least=""; \
	for corner in tt ss_cold ff_hot; do \
	  value=$$(sed -n 's/^sndr_db = //p' build/model/spec/model/$$corner/command.log); \
	  test -n "$$value" || { echo "no sndr_db at $$corner"; exit 1; }; \
	  echo "$$corner: sndr_db = $$value"; \
	  if [ -z "$$least" ] || awk "BEGIN { exit !($$value < $$least) }"; then least=$$value; worst=$$corner; fi; \
	done; \
	echo "worst corner $$worst, $$least dB"; \
	python3 model/sndr.py build/model/spec/model/$$worst/record.txt --png doc/cendel_spectrum.png

# the logic bench with its sweeps around the trial codes in 1 uV steps, outside CI (about 5 minutes)
logic_fine:
	tclsh benches/logic.tcl --fine-uv 1

# the calibration logic through the stock OpenROAD flow, with its plot
flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow
	cp build/flow/spec/flow/tt/cendel_cal_routed.png doc/cendel_cal_routed.png

# the datasheet's figures from the last sign-off run, RUN=build/signoff by default (gnuplot)
RUN ?= build/signoff

datasheet: ota_layout
	tclsh doc/datasheet_plots.tcl $(RUN)

# the drawn amplifier and trim DAC
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/cendel_ota.gds build/layout/cendel_trimdac.gds

ota_layout: $(LAYOUTS)

# Magic's extraction with fingers and resistor bars merged, for the whole-circuit runs
SIM_NETLISTS := build/sim/cendel_ota.spice build/sim/cendel_trimdac.spice

sim_netlists: $(SIM_NETLISTS)

.PRECIOUS: build/extracted/%.spice

build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*

build/sim/%.spice: build/extracted/%.spice layout/reduce_netlist.tcl
	tclsh layout/reduce_netlist.tcl $< $@

build/layout/%.gds: layout/%.tcl cells/%.spice
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl

test:
	tclsh tests/test_measure.tcl
	tclsh tests/test_spread.tcl
	tclsh tests/test_reduce.tcl
	tclsh tests/test_calloop.tcl
	python3 tests/test_sndr.py
	python3 tests/test_model.py
	tclsh tests/test_ownoffset.tcl
	tclsh tests/test_trimsweep.tcl
	tclsh tests/test_trimrun.tcl
	tclsh tests/test_ngspice.tcl
	tclsh tests/test_settle.tcl
	tclsh tests/test_modelfit.tcl
	tclsh tests/test_flow.tcl
	tclsh tests/test_logic.tcl

# what CI runs
# Start the long cendel run first and run the two drawn cells' configurations beside it, so that
# its whole-circuit benches start at once; its report follows theirs.
check: rtl ota_layout sim_netlists test
	@echo "pending rows:"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	@status=0; \
	$(SIGNOFF) run $(CONFIG) > build/signoff_cendel.log 2>&1 & cendel=$$!; \
	$(SIGNOFF) run signoff/cendel_ota.toml || status=1; \
	$(SIGNOFF) run signoff/cendel_trimdac.toml || status=1; \
	wait $$cendel || status=1; \
	cat build/signoff_cendel.log; \
	exit $$status

clean:
	rm -rf build
