PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG ?= signoff/bandpass.toml
CORNER ?= tt

cell_names := $(basename $(notdir $(wildcard cells/*.sch)))
netlists := $(addprefix build/cells/,$(addsuffix .spice,$(cell_names)))

.PHONY: setup cells sim loop test signoff crossed clean

setup:
	python3 -m pip install -q --disable-pip-version-check "numpy>=2.0" scipy pytest
	mkdir -p $(HOME)/.xschem

cells: $(netlists)

# each run gets its own undo store, because parallel runs otherwise cut netlists short
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

sim: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: cells
	@signoff sim $(CONFIG) loop --corner $(CORNER); status=$$?; \
	  echo "full printout of the loop bench: build/signoff/bandpass.sim.loop/spec/loop/$(CORNER)/command.log"; \
	  exit $$status

test: cells
	python3 -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build

# each block's shortest bench at the crossed corners, run by hand and recorded
crossed_corners := ff_low_supply,ss_high_supply,ss_passives_low,ff_passives_high,sf,fs
crossed_benches := trim eld startup stability dac

crossed: cells
	signoff sim corners/crossed.toml $(crossed_benches) --corner $(crossed_corners) --samples 0 -j 4 \
	  --out build/signoff/crossed
