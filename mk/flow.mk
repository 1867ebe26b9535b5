FLOW_CORES ?= 2

.PHONY: flow
flow:
	python3 benches/flow.py --cores $(FLOW_CORES)
