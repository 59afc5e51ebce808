# Calibration logic on the bias-loop model
#
#   $(LOGIC_TB)      the logic's self-checking bench with the bias-loop model,
#                    compiled by this one rule for `make logic`,
#                    `make logic-figures` and `make cal-bench`
#   make cal-bench   the whole bench: its summary, each listed miss of the
#                    bias loop; fails on any failed check of the logic
#   make cal-seeds   the real pa_cal on the model, seeds 1..SEEDS at the
#                    five corners: build/model/cal_seeds_CORNER.csv and two
#                    lines a corner, then the run's CPU time
MODEL_SV  := model/bias_loop.sv
LOGIC_TB  := build/logic/pa_cal_tb.vvp
CAL_SEEDS := build/model/cal_seeds.vvp
SEEDS     ?= 1000

.PHONY: cal-bench cal-seeds model-always

# Compile the bench every time: it takes a second, and a planted fault that
# is taken back with its old date must never leave a stale build
$(LOGIC_TB): model-always
	@mkdir -p $(@D)
	@iverilog -g2012 -Wall -s pa_cal_tb -o $@ tests/pa_cal_tb.sv $(MODEL_SV) rtl/pa_cal.sv

$(CAL_SEEDS): model/cal_seeds.sv $(MODEL_SV) rtl/pa_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_seeds -o $@ model/cal_seeds.sv $(MODEL_SV) rtl/pa_cal.sv

# Run the bench; list its misses; fail on a failed check or a missing count
cal-bench: $(LOGIC_TB)
	@-vvp -n $(LOGIC_TB) > build/logic/cal_bench.log 2>&1
	@grep -E '^(FAIL|MISS) ' build/logic/cal_bench.log || true
	@grep -E '^[0-9]+ passed, ' build/logic/cal_bench.log || { echo "cal-bench: no summary in build/logic/cal_bench.log"; exit 1; }
	@grep -q '^misses = [0-9][0-9]*$$' build/logic/cal_bench.log || { echo "cal-bench: no count of misses"; exit 1; }
	@grep -q '^failures = 0$$' build/logic/cal_bench.log

# Run the seeds at every corner
cal-seeds: $(CAL_SEEDS)
	@set -o pipefail; time vvp -n $(CAL_SEEDS) +corners=all +seeds=$(SEEDS) +csv=build/model | grep -v '\$$finish'
	@for c in tt slow_cold slow_hot fast_cold fast_hot; do \
	  test $$(wc -l < build/model/cal_seeds_$$c.csv) -eq $$(($(SEEDS) + 1)) || { echo "cal-seeds: build/model/cal_seeds_$$c.csv is short"; exit 1; }; done
