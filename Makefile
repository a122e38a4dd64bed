CORNER ?= tt
BLOCK ?= vco
CONFIG := signoff/pll.toml
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: all build check loop bench model budget layout flow datasheet plots signoff clean

all: build

build: build/rtl/mash111_tb.vvp build/cosim/settle_divider.vvp build/cosim/mash_run.vvp

build/rtl/mash111_tb.vvp: rtl/mash111.sv tests/mash111_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ rtl/mash111.sv tests/mash111_tb.sv

build/cosim/settle_divider.vvp: rtl/mash111.sv bench/cosim/settle_divider.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/mash111.sv bench/cosim/settle_divider.sv

build/cosim/mash_run.vvp: rtl/mash111.sv bench/cosim/mash_run.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/mash111.sv bench/cosim/mash_run.sv

check: build/rtl/mash111_tb.vvp
	python3 -m pytest -q tests
	$(VVP) -n build/rtl/mash111_tb.vvp

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

bench: build
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

plots: build
	python3 bench/plot_tuning.py
	python3 bench/plot_lock.py

model budget layout flow datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
