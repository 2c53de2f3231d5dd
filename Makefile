# Kiskadee-hold

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/kiskadee.toml
GENERATED := cells/column.spice cells/array.spice cells/kiskadee.spice cells/ref_ladder.spice cells/tap_mux.spice \
	benches/array_rw.sp benches/write.sp benches/pin_timing.sp benches/read_access.sp benches/read_energy.sp benches/margin.sp

.PHONY: all netlists check-generated unit checkerboard ci signoff times pending lock clean

all: netlists

# type out the regular netlists and the macro benches
netlists:
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) cells/gen_ref_ladder.py
	$(PYTHON) cells/gen_tap_mux.py
	$(PYTHON) benches/gen_benches.py

# the committed netlists must be what the generators write
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# own measurement code
unit:
	$(PYTHON) -m pytest -q tests

# main job: the macro writes and reads the checkerboard and its inverse at typical
checkerboard: netlists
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
ci: check-generated unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory times || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
