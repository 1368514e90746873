# TULSE build and run targets

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 25
CODE ?= 3
# a whole-core ngspice run holds about 3.3 GB (the kit's per-instance models), so signoff
# runs at most six at once on the 24 GB machine
SIGNOFF_JOBS ?= 6

CORNERS := tt ss ff sf fs
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/tulse.toml
VENV := .venv
PYTHON := $(VENV)/bin/python

CELLS := tulse_cell tulse_ccell tulse_rcell
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := $(foreach b,sim macro leak power ripple,benches/stim/$(b).spice benches/stim/$(b).expect) benches/stim/init.spice benches/stim/leak_init.spice

.PHONY: all netlists venv sim margins cellread ripple-window plot test unit signoff-all clean check-corner check-code

all: netlists

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# netlists and stimuli from their sources
netlists: $(CELL_NETLISTS) netlist/tulse_array.spice $(STIMULI)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$$HOME/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*, see build/cells/$*.log"; exit 1; }

netlist/tulse_array.spice: scripts/gen_array.py
	python3 scripts/gen_array.py > $@

$(STIMULI) &: scripts/gen_stimulus.py
	python3 scripts/gen_stimulus.py

# argument checks
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac

check-code:
	@case "$(CODE)" in [0-7]) ;; \
	  *) echo "replica code '$(CODE)' is outside 0..7"; exit 2;; esac

# whole macro at one corner, supply, temperature and replica code
sim: check-corner check-code netlists venv
	signoff sim $(CONFIG) sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at code=$(CODE)

# read SNM and write '1' margin, 40 fixed-seed mismatch samples
margins: check-corner netlists venv
	signoff sim $(CONFIG) snm --corner $(CORNER) --samples 40
	signoff sim $(CONFIG) wm1 --corner $(CORNER) --samples 40

# read currents of the three cells and the calibration ratio
cellread: check-corner netlists
	signoff sim $(CONFIG) cellread --corner $(CORNER)

# a read of '0' with the ripple's falling edge stepped from 0.5 to 3.5 ns after the clock edge
RIPPLE_STEPS := 70.5n,71n,71.5n,72n,72.5n,73n,73.5n
ripple-window: check-corner netlists venv
	signoff sim $(CONFIG) ripplewin --corner $(CORNER) -j 4 --at find_window=0 --at ripple_delay=$(RIPPLE_STEPS)

# read waveforms of one sim run at tt, for the design notes
plot: netlists venv
	signoff sim $(CONFIG) sim --corner tt
	$(PYTHON) scripts/plot_read.py build/signoff/tulse.sim.sim/spec/sim/tt/sim.raw doc/read_waveform.png

# own tests, then every configuration through signoff
unit: netlists venv
	$(PYTHON) -m pytest -q tests

test: unit
	@mkdir -p build
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
