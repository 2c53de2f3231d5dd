# Kiskadee-hold

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/kiskadee.toml
CROSSINGS_OUT ?= build/crossings
SWEEP_OUT ?= build/ones_sweep
GENERATED := cells/column.spice cells/array.spice cells/kiskadee.spice cells/ref_ladder.spice cells/tap_mux.spice \
	benches/array_rw.sp benches/write.sp benches/pin_timing.sp benches/read_access.sp benches/read_energy.sp benches/read_ones.sp benches/margin.sp

.PHONY: all netlists layout layout-png check-generated unit checkerboard ci signoff times pending lock clean crossings ones-sweep

all: netlists

# type out the regular netlists and the macro benches
netlists:
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) cells/gen_ref_ladder.py
	$(PYTHON) cells/gen_tap_mux.py
	$(PYTHON) benches/gen_benches.py

# draw the column into build/gds
layout:
	$(LAYOUT_PYTHON) layout/column.py

# draw the column and picture it for the docs
layout-png:
	$(LAYOUT_PYTHON) layout/column.py --png

# the committed netlists must be what the generators write
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# own measurement code
unit:
	$(PYTHON) -m pytest -q tests

# main job: the macro writes and reads the checkerboard and its inverse at typical
checkerboard: netlists layout
	signoff sim $(CONFIG) array_rw --corner tt

# sign-off of every configuration, then the open items
signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# wall time of every bench's runs in the last sign-off run
times:
	@echo "== ngspice time per bench"
	$(PYTHON) scripts/run_times.py build/signoff/kiskadee/spec

# what CI runs
ci: check-generated unit layout
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory times || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# each block's shortest bench, then the checkerboard, at the crossings of supply and temperature;
# outside CI, two simulations at a time, the column extracted as in CI, and the table is written even
# when rows fail
crossings: netlists layout
	@config=benches/crossings/crossings.toml; \
	corners=ss_cold_1v98,ff_hot_1v62,sf_hot_1v98,fs_cold_1v62,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_hot_rc_high; \
	benches="cell blk_read_level blk_read_level_loop blk_wwl_driver blk_rwl_driver blk_rwl_release blk_decoder4 blk_precharge \
		column_caps blk_sense_amp blk_ref_ladder blk_tap_mux taps blk_wbl_driver blk_control_buffer"; \
	commit=$$(git describe --always --dirty); \
	status=0; \
	signoff sim $$config $$benches --corner $$corners -j 2 --out $(CROSSINGS_OUT)/blocks || status=1; \
	signoff sim $$config array_rw --corner $$corners -j 2 --out $(CROSSINGS_OUT)/array || status=1; \
	$(PYTHON) scripts/crossings_table.py $$config doc/crossings.md \
		"\`make crossings\` (\`signoff sim $$config\` on the benches, then on array_rw, at the eight crossings, -j 2) on commit $$commit, $$(date -u +%Y-%m-%d)" \
		$(CROSSINGS_OUT)/blocks $(CROSSINGS_OUT)/array || status=1; \
	exit $$status

include model/model.mk logic/logic.mk benches/screen.mk

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# the worst read of a 1 through the whole macro in 30 fixed-seed mismatch samples at the two cold corners;
# outside CI, and the table is written even when a sample reads a bit wrong
ones-sweep: netlists layout
	@commit=$$(git describe --always --dirty); status=0; \
	signoff sim $(CONFIG) read_ones --corner ss_cold,sf_cold --samples 30 --out $(SWEEP_OUT) || status=1; \
	$(PYTHON) scripts/ones_sweep.py $(SWEEP_OUT)/spec/read_ones doc/ones-sweep.md \
		"\`make ones-sweep\` (\`signoff sim $(CONFIG) read_ones --corner ss_cold,sf_cold --samples 30\`) on commit $$commit, $$(date -u +%Y-%m-%d)" \
		|| status=1; \
	exit $$status
