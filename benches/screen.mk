# sequencer on transistors and the datasheet plots

SCREEN_OUT ?= build/screen
# the taps around K_PIN in every pass, and the low taps where a stored 1 fails at tt, in one pass of each pattern
SCREEN_ARGS ?= --pause-cycles 128 --taps 12-15 --taps 0-4:0,2 --jobs 2
PLOTS_SPEC ?= build/signoff/kiskadee/spec
PLOTS_RUN ?= the sign-off run of $(shell git describe --always --dirty)

.PHONY: screen-transistor plots

# the sequencer drives the macro on the extracted columns at tt, one ngspice run a pass; the model
# bench's run folder gives the netlist and the model's parameters, and a failed model bench still
# leaves the netlist, so the run goes on and its record says that the model was not compared
screen-transistor: netlists layout
	@status=0; \
	signoff sim $(CONFIG) model --corner tt --out $(SCREEN_OUT)/model || status=1; \
	$(PYTHON) benches/screen/screen.py --netlist $(SCREEN_OUT)/model/spec/model/tt --out $(SCREEN_OUT)/run \
		$(SCREEN_ARGS) --record doc/screen-run.md || status=1; \
	exit $$status

# datasheet plots from a finished sign-off run; name the run that wrote PLOTS_SPEC in PLOTS_RUN
plots:
	$(PYTHON) scripts/plots.py $(PLOTS_SPEC) --run "$(PLOTS_RUN)"
