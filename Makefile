CORNER ?= tt
BLOCK ?= vco
CONFIG := signoff/pll.toml
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
RTL := $(wildcard rtl/*.sv)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLOW_RESULT := build/flow/orfs/results/sky130hd/pll_ctrl/base/6_final.odb
COSIM := build/cosim/settle_divider.vvp build/cosim/mash_run.vvp
PAIR_GDS := build/cp_pair.gds
VCO_GDS := build/vco.gds
GDS := $(PAIR_GDS) $(VCO_GDS)

# BENCH INPUTS
# Only the benches that list a drawn cell extract its layout, and the modulator card of the loop and
# the area of the model take the routed logic, so the other benches skip the flow.
NEEDS_vco := $(VCO_GDS)
NEEDS_pump := $(GDS)
NEEDS_supply := $(PAIR_GDS)
NEEDS_trim := $(PAIR_GDS)
NEEDS_pair := $(PAIR_GDS)
NEEDS_tank := $(VCO_GDS)
NEEDS_model := $(GDS) $(FLOW_RESULT)
NEEDS_loop := $(COSIM) $(GDS) $(FLOW_RESULT)
NEEDS_flow := $(FLOW_RESULT)
NEEDS_cp := $(NEEDS_pump)
NEEDS_ldo := $(NEEDS_supply)

.PHONY: all build check loop bench model trim-closed gds layout crossings budget flow datasheet plots signoff clean

all: build

build: build/rtl/mash111_tb.vvp $(COSIM) $(GDS) $(FLOW_RESULT)

build/rtl/mash111_tb.vvp: rtl/mash111.sv tests/mash111_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/mash111.sv tests/mash111_tb.sv

build/cosim/settle_divider.vvp: rtl/mash111.sv bench/cosim/settle_divider.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/mash111.sv bench/cosim/settle_divider.sv

build/cosim/mash_run.vvp: rtl/mash111.sv bench/cosim/mash_run.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/mash111.sv bench/cosim/mash_run.sv

build/rtl/lock_trim_tb.vvp: rtl/fb_counter.sv rtl/lock_detect.sv rtl/offset_trim.sv tests/lock_trim_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/fb_counter.sv rtl/lock_detect.sv rtl/offset_trim.sv tests/lock_trim_tb.sv

build/rtl/pll_ctrl_reset_tb.vvp: $(RTL) tests/pll_ctrl_reset_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL) tests/pll_ctrl_reset_tb.sv

build/flow/pll_ctrl.v: $(RTL) flow/synth.ys
	mkdir -p $(@D)
	ln -sf $(LIBERTY) build/flow/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(YOSYS) -q flow/synth.ys

check: build/rtl/mash111_tb.vvp build/rtl/lock_trim_tb.vvp build/rtl/pll_ctrl_reset_tb.vvp build/flow/pll_ctrl.v
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	python3 -m pytest -q tests
	$(VVP) -n build/rtl/mash111_tb.vvp
	$(VVP) -n build/rtl/lock_trim_tb.vvp
	$(VVP) -n build/rtl/pll_ctrl_reset_tb.vvp > build/rtl/pll_ctrl_reset.txt
	cat build/rtl/pll_ctrl_reset.txt
	test "$$(cat build/rtl/pll_ctrl_reset.txt)" = "reset_unknowns = 0"
	$(MAKE) model

loop: build
	python3 -m pip install --quiet --disable-pip-version-check numpy
	signoff sim $(CONFIG) loop --corner $(CORNER)

bench: $(NEEDS_$(BLOCK))
	@config=$(CONFIG); case "$(BLOCK)" in \
		cp) bench=pump ;; ldo) bench=supply ;; div) bench=divider ;; \
		pair) bench=pair; config=signoff/cp_pair.toml ;; \
		tank) bench=tank; config=signoff/vco.toml ;; \
		vco|pump|divider|supply|sensor|loop|model|trim|logic|flow) bench=$(BLOCK) ;; \
		*) echo "make bench: unknown BLOCK=$(BLOCK); use one of cp ldo div pair tank vco pump divider supply sensor loop model trim logic flow" >&2; exit 1 ;; \
	esac; \
	signoff sim $$config $$bench --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

plots: build $(VCO_GDS)
	python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib
	signoff extract signoff/vco.toml vco
	python3 bench/plot_tuning.py
	python3 bench/plot_lock.py

trim-closed: build
	signoff sim $(CONFIG) trim --corner tt --samples 2 --out build/trim-closed
	python3 bench/trim.py --closed build/trim-closed/spec/trim/tt_sample_1

model:
	python3 model/rnm.py build/model

gds: $(GDS)

build/%.gds: layout/%.py layout/devices.py spice/%.spice
	mkdir -p $(@D)
	$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module} layout/$*.py $@

layout: gds
	signoff run signoff/cp_pair.toml
	signoff run signoff/vco.toml

crossings: build
	python3 -m pip install --quiet --disable-pip-version-check numpy
	signoff extract signoff/cp_pair.toml cp_pair
	signoff extract signoff/vco.toml vco
	python3 bench/crossings.py build/crossings pump,loop ss_cold,ff_hot
	python3 bench/crossings.py build/crossings vco ss_cold,ff_hot

budget: build
	python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib
	signoff sim $(CONFIG) model --corner tt --out build/budget
	python3 model/budget.py build/budget/spec/model/tt/budget.json --png doc/phase_noise_tt.png

datasheet:
	python3 doc/datasheet.py

flow: $(FLOW_RESULT)

$(FLOW_RESULT): $(RTL) flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/fastroute.tcl
	rm -rf build/flow/orfs
	NUM_CORES=$$(nproc) flow/run.sh build/flow/orfs

clean:
	rm -rf build
