# retention-screen sequencer

LOGIC_SIM_OUT := build/logic_sim
LOGIC_FLOW_OUT := build/logic_flow
LOGIC_RTL := logic/kiskadee_screen.sv
LOGIC_BENCH := logic/tb/kiskadee_model.sv logic/tb/screen_bench.sv

.PHONY: logic-sim logic-flow

# wall time since the target wrote OUT/start_time, in the form the bench time table reads
wall_time = $(PYTHON) -c "import sys, time; print(f'Command wall time (seconds) = {time.time() - float(open(sys.argv[1]).read()):.1f}')" $(1)/start_time

# self-checking bench around the behavioural macro, then the reset test
# Each run's figure line must appear, so a crash or a missing figure stops the target.
logic-sim:
	@mkdir -p $(LOGIC_SIM_OUT)
	@date +%s.%N > $(LOGIC_SIM_OUT)/start_time
	$(PYTHON) logic/tb/bench_constants.py benches/timing.spice logic/tb/macro_params.svh $(LOGIC_SIM_OUT)/bench_constants.svh
	iverilog -g2012 -I logic/tb -I $(LOGIC_SIM_OUT) -o $(LOGIC_SIM_OUT)/screen_bench.vvp $(LOGIC_RTL) $(LOGIC_BENCH)
	iverilog -g2012 -o $(LOGIC_SIM_OUT)/reset_test.vvp $(LOGIC_RTL) logic/tb/reset_test.sv
	@echo "== screen bench"
	@vvp -n $(LOGIC_SIM_OUT)/screen_bench.vvp > $(LOGIC_SIM_OUT)/screen_bench.log 2>&1; status=$$?; \
		cat $(LOGIC_SIM_OUT)/screen_bench.log; \
		test $$status -eq 0 && grep -Eq '^failures = [0-9]+$$' $(LOGIC_SIM_OUT)/screen_bench.log
	@echo "== reset test"
	@vvp -n $(LOGIC_SIM_OUT)/reset_test.vvp > $(LOGIC_SIM_OUT)/reset_test.log 2>&1; status=$$?; \
		cat $(LOGIC_SIM_OUT)/reset_test.log; \
		test $$status -eq 0 && grep -Eq '^unknown_outputs = [0-9]+$$' $(LOGIC_SIM_OUT)/reset_test.log
	@$(call wall_time,$(LOGIC_SIM_OUT))

# stock OpenROAD flow at the slow and fast corners, then its figures
# The flow's own log stays in its work folder; only its tail is shown when it stops.
logic-flow:
	@mkdir -p $(LOGIC_FLOW_OUT)
	@date +%s.%N > $(LOGIC_FLOW_OUT)/start_time
	@echo "== stock flow into $(LOGIC_FLOW_OUT)"
	@$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/logic/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(LOGIC_FLOW_OUT) > $(LOGIC_FLOW_OUT)/flow.log 2>&1 \
		|| { tail -n 40 $(LOGIC_FLOW_OUT)/flow.log; exit 1; }
	$(PYTHON) logic/flow/figures.py $(LOGIC_FLOW_OUT)
	@$(call wall_time,$(LOGIC_FLOW_OUT))
