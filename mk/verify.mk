# Calibration logic: self-checking bench, reset test and the stock OpenROAD flow

PYTHON ?= python3

.PHONY: logic-verify sar-bench sar-reset sar-flow clean-logic-verify

logic-verify: sar-bench sar-reset sar-flow

sar-bench:
	bash scripts/sar_bench.sh

sar-reset:
	bash scripts/sar_reset.sh

# about a minute on two cores; works in build/flow and leaves $$FLOW_HOME alone
sar-flow:
	$(PYTHON) scripts/sar_flow.py --work build/flow

clean-logic-verify:
	rm -rf build/sar_bench build/sar_reset build/flow
