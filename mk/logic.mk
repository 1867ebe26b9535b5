KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_HD_VERILOG := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
KIT_HD_LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_HD_SPICE := $(KIT_HD)/spice/sky130_fd_sc_hd.spice
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: rtl gl ctrl-smoke ctrl-smoke-gl gl-compare logic logic-build gl-leakage
rtl: build/rtl/ample_ctrl.vvp
gl: build/gl/ample_ctrl_gl.spice

build/rtl/ample_ctrl.vvp: rtl/ample_ctrl_cosim.sv rtl/ample_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s ample_ctrl_cosim -o $@ $^ $(KIT_HD_VERILOG)

build/rtl/ctrl_smoke.vvp: tests/ctrl_smoke.sv rtl/ample_ctrl.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s ctrl_smoke -o $@ $^ $(KIT_HD_VERILOG)

ctrl-smoke: build/rtl/ctrl_smoke.vvp
	vvp -n $<

build/gl/ample_ctrl_gl.v: rtl/ample_ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p build/gl
	TMPDIR=/tmp LIBERTY=$(KIT_HD_LIBERTY) OUTPUT=$@ yosys -q -l build/gl/yosys.log -c scripts/ctrl_synth.tcl

build/gl/ample_ctrl_gl.spice: build/gl/ample_ctrl_gl.v scripts/ctrl_gl_spice.py
	python3 scripts/ctrl_gl_spice.py $< $(KIT_HD_SPICE) $@

build/gl/ample_ctrl_gl_sim.v: build/gl/ample_ctrl_gl.v

# the same bench on the synthesised netlist, zero delay
build/gl/ctrl_smoke_gl.vvp: tests/ctrl_smoke.sv build/gl/ample_ctrl_gl_sim.v
	$(IVERILOG) -s ctrl_smoke -o $@ $^ $(KIT_HD_VERILOG)

ctrl-smoke-gl: build/gl/ctrl_smoke_gl.vvp
	vvp -n $<

# the kit-cell netlist in ngspice against the RTL in Icarus, same stimulus
GL_COMPARE := build/gl/compare/$(CORNER)_$(VCCD)_$(TEMP)

build/gl/ctrl_trace.txt: tests/ctrl_trace.sv rtl/ample_ctrl.sv
	@mkdir -p build/gl
	$(IVERILOG) -s ctrl_trace -o build/gl/ctrl_trace.vvp $^ $(KIT_HD_VERILOG)
	vvp -n build/gl/ctrl_trace.vvp > $@.part
	mv $@.part $@

gl-compare: netlist build/gl/ample_ctrl_gl.spice build/gl/ctrl_trace.txt build/.python-packages
	python3 scripts/run_deck.py tests/ctrl_gl.sp --corner $(CORNER) --vccd $(VCCD) --temp $(TEMP) --out $(GL_COMPARE)
	python3 scripts/gl_compare.py build/gl/ctrl_trace.txt $(GL_COMPARE)/ctrl_gl.dat --vccd $(VCCD)

# self-checking bench around the model, and the reset test
logic-build: build/logic/logic_bench.vvp build/logic/ctrl_reset.vvp

build/logic/logic_bench.vvp: tests/logic_bench.sv model/ample_model.sv rtl/ample_ctrl.sv
	@mkdir -p build/logic
	$(IVERILOG) -s logic_bench -o $@ $^ $(KIT_HD_VERILOG)

build/logic/ctrl_reset.vvp: tests/ctrl_reset.sv rtl/ample_ctrl.sv
	@mkdir -p build/logic
	$(IVERILOG) -s ctrl_reset -o $@ $^ $(KIT_HD_VERILOG)

logic: build/.python-packages
	python3 benches/logic.py --out build/logic/run

# Liberty leakage of the synthesised controller at each corner file of the kit, outside CI
GL_LEAKAGE_LIBS := tt_025C_1v80 ff_n40C_1v95 ff_100C_1v95
gl-leakage: build/gl/ample_ctrl_gl.v
	@for lib in $(GL_LEAKAGE_LIBS); do \
	  LIBERTY=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$$lib.lib NETLIST=build/gl/ample_ctrl_gl.v \
	    sta -no_init -exit scripts/gl_leakage.tcl > build/gl/leakage_$$lib.log 2>&1 || { tail build/gl/leakage_$$lib.log; exit 1; }; \
	  grep -q '^Total' build/gl/leakage_$$lib.log || { echo "gl-leakage: no total in build/gl/leakage_$$lib.log"; exit 1; }; \
	  echo "$$lib: $$(grep '^Total' build/gl/leakage_$$lib.log)"; \
	done
