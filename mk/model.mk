MODEL_SOURCES := model/ample_model.sv rtl/ample_ctrl.sv

.PHONY: model longrun model-benches
all: model-benches
model-benches: build/model/model_bench.vvp build/model/longrun.vvp

build/model/%.vvp: benches/%.sv $(MODEL_SOURCES)
	@mkdir -p build/model
	$(IVERILOG) -s $* -o $@ $(MODEL_SOURCES) $< $(KIT_HD_VERILOG)

# one corner through signoff, as CI runs it
model longrun: netlist core-gds model-benches build/.python-packages
	signoff sim signoff/ample.toml $@ --corner $(CORNER) --out build/sim_$@_$(CORNER) -j 1
