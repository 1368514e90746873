# TULSE build and run targets

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 25
CODE ?= 3
# signoff's job count from the machine: at most one a core, and one for every 3.8 GB of memory,
# the most that a whole-core ngspice run held (3.75 GB; every transistor instance carries its own
# copy of the kit's binned models). make test runs the configurations one after another, and those
# in BESIDE beside them.
CORES := $(shell nproc 2>/dev/null || echo 1)
MEMORY_MB := $(shell awk '/^MemTotal:/ {print int($$2 / 1024)}' /proc/meminfo 2>/dev/null || echo 0)
RUN_MB := 3800
SIGNOFF_JOBS ?= $(shell n=$$(( $(MEMORY_MB) / $(RUN_MB) )); [ $$n -gt $(CORES) ] && n=$(CORES); [ $$n -lt 1 ] && n=1; echo $$n)

CORNERS := tt ss ff sf fs
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/tulse.toml
VENV := .venv
PYTHON := $(VENV)/bin/python

CELLS := tulse_cell tulse_ccell tulse_rcell
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := $(foreach b,sim macro leak power ripple cal model,benches/stim/$(b).spice benches/stim/$(b).expect) benches/stim/init.spice benches/stim/leak_init.spice

COSIM_DIR := build/cal
COSIM := $(COSIM_DIR)/tulse_cal_cosim.so

.PHONY: all setup netlists venv sim cal leak cross dies lint cosim caltb flow margins cellread ripple-window plot test unit signoff-all clean check-corner check-supply check-code check-model-args check-dies layout lumped extract layout-png model datasheet release

all: netlists

# what a fresh clone needs before any make target below: netlists, stimuli, venv, drawn layouts and
# the lumped array extraction, cosim model
setup: netlists venv layout lumped $(COSIM)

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

# calibration logic: lint, and the Verilator model that the calibrated benches load through d_cosim.
# vlnggen lists the wrapper's ports by storage size, so the order that the benches assume is checked.
COSIM_PORTS := 'VL_DATA(16,control_in,8,0)' 'VL_DATA(,data_in,31,0)' 'VL_DATA(,status_out,28,0)'

lint:
	verilator --lint-only -Wall rtl/tulse_cal.sv
	verilator --lint-only -Wall benches/cal/tulse_cal_cosim.v rtl/tulse_cal.sv

cosim: $(COSIM)

$(COSIM): rtl/tulse_cal.sv benches/cal/tulse_cal_cosim.v
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/tulse_cal.sv $(COSIM_DIR)/tulse_cal.v
	cp benches/cal/tulse_cal_cosim.v $(COSIM_DIR)/
	cd $(COSIM_DIR) && ngspice vlnggen tulse_cal_cosim.v tulse_cal.v > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen made no $@, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	@printf '%s\n' $(COSIM_PORTS) > $(COSIM_DIR)/ports.expected
	@cat $(COSIM_DIR)/tulse_cal_cosim_obj_dir/inputs.h $(COSIM_DIR)/tulse_cal_cosim_obj_dir/outputs.h \
	  | grep '^VL_DATA' | cmp -s - $(COSIM_DIR)/ports.expected \
	  || { rm -f $@; echo "vlnggen ordered the ports of tulse_cal_cosim otherwise than the benches assume"; exit 1; }

# cocotb testbench and reset test of tulse_cal on Icarus
caltb: venv
	$(PYTHON) benches/caltb/run_caltb.py

# tulse_cal through the stock OpenROAD flow, timed at the slow and fast corners (work folder build/flow)
flow:
	bash flow/run_flow.sh

# replica path and array: Magic layouts, their LVS schematics, extraction and pictures
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
REPLICA_CONFIG := signoff/replica.toml
ARRAY_CONFIG := signoff/array.toml
DRAWN := tulse_replica tulse_array

LUMPED := build/lumped/tulse_array.spice

layout: $(DRAWN:%=build/layout/%.mag) $(DRAWN:%=build/layout/%.spice)

# Both scripts write their generated devices into build/layout, which is emptied first, so a change
# to either script redraws both.
$(DRAWN:%=build/layout/%.mag) &: $(DRAWN:%=layout/%.tcl) layout/draw.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	@for cell in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
	  test -f build/layout/$$cell.mag || { grep -i error build/layout/$$cell.log; \
	    echo "Magic wrote no build/layout/$$cell.mag, see build/layout/$$cell.log"; exit 1; }; \
	  grep "^$$cell:" build/layout/$$cell.log; \
	done

# the drawn row ends in two dummy cells, which LVS must see in the schematic too
build/layout/tulse_replica.spice: netlist/tulse_replica.spice
	@mkdir -p build/layout
	{ echo '* tulse_replica as drawn'; \
	  echo '.include build/cells/tulse_rcell.spice'; \
	  echo '.include netlist/tulse_senseinv.spice'; \
	  sed -e '/^xdummy[01] /d' \
	      -e 's/^\.ends tulse_replica/xdummy0 VSS VSS VDD VSS tulse_rcell\nxdummy1 VSS VSS VDD VSS tulse_rcell\n&/' $<; } >$@

build/layout/tulse_array.spice: netlist/tulse_array.spice
	@mkdir -p build/layout
	{ echo '* tulse_array as drawn'; \
	  echo '.include build/cells/tulse_cell.spice'; \
	  echo '.include build/cells/tulse_ccell.spice'; \
	  cat $<; } >$@

# The whole-core benches simulate the array's extraction with its coupling capacitors lumped to
# ground, which cut their transient by about a fifth against the coupled netlist (design notes). It is
# apart from layout, because a layout fault must reach LVS in signoff, not stop its own build here.
lumped: $(LUMPED)

$(LUMPED): build/layout/tulse_array.mag build/layout/tulse_array.spice $(CELL_NETLISTS) scripts/lump_coupling.py
	signoff extract $(ARRAY_CONFIG) tulse_array
	python3 scripts/lump_coupling.py build/extracted/tulse_array.spice $@

extract: layout netlists
	signoff extract $(REPLICA_CONFIG) tulse_replica
	signoff extract $(ARRAY_CONFIG) tulse_array

# KLayout's Python module comes with the system KLayout, not with the venv
layout-png: layout
	python3 layout/picture.py build/layout/tulse_replica.mag doc/replica_layout.png
	python3 layout/picture.py build/layout/tulse_array.mag doc/array_layout.png 560

# argument checks
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac

# The 1.8 V devices are run up to 1.98 V (the specification's top, 1.8 V + 10 %); below 1.2 V no
# bench or margin of the macro has been run. Temperatures are held to -40..125 C.
check-supply:
	@echo "$(VDD)" | grep -Eq '^[0-9]+(\.[0-9]+)?$$' && awk 'BEGIN { exit !($(VDD) >= 1.2 && $(VDD) <= 1.98) }' || \
	  { echo "supply VDD=$(VDD) is outside 1.2..1.98 V, the range of the kit's 1.8 V devices that the macro is run in"; exit 2; }
	@echo "$(TEMP)" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$' && awk 'BEGIN { exit !($(TEMP) >= -40 && $(TEMP) <= 125) }' || \
	  { echo "temperature TEMP=$(TEMP) is outside -40..125 C"; exit 2; }

check-code:
	@case "$(CODE)" in [0-7]) ;; \
	  *) echo "replica code '$(CODE)' is outside 0..7"; exit 2;; esac

check-dies:
	@case "$(N)" in ''|*[!0-9]*|0|0*) echo "die count N='$(N)' is not a positive whole number"; exit 2;; esac

# the model's draw count and ripple in ARGS, before any block run starts
check-model-args:
	@set -- $(ARGS); while [ $$# -gt 0 ]; do \
	  case "$$1" in --draws=*|--ripple=*) name=$${1%%=*}; value=$${1#*=};; \
	    --draws|--ripple) name=$$1; value=$${2-}; [ $$# -lt 2 ] || shift;; *) shift; continue;; esac; shift; \
	  case "$$name:$$value" in \
	    --draws:*[!0-9]*|--draws:|--draws:0) echo "draw count '$$value' is not a positive whole number"; exit 2;; \
	    --ripple:-*|--ripple:*[!0-9.eE+-]*|--ripple:|--ripple:*.*.*) echo "ripple '$$value' is not a non-negative number of volts"; exit 2;; \
	  esac; \
	done

# whole macro at one corner, supply, temperature and replica code
sim: check-corner check-supply check-code netlists venv layout lumped
	signoff sim $(CONFIG) sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at code=$(CODE)

# start-up calibration alone at one corner, supply and temperature
cal: check-corner check-supply netlists venv layout lumped $(COSIM)
	signoff sim $(CONFIG) cal --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

# standby leakage after calibration, array and periphery apart, for example at body temperature:
# make leak CORNER=tt TEMP=37
leak: check-corner check-supply netlists venv layout lumped $(COSIM)
	signoff sim $(CONFIG) leak --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

# the whole macro configuration with the release bars (nothing may be open), which adds the fault
# entries marked release = true, too long for a CI fault run
release: netlists venv layout lumped $(COSIM)
	signoff run -j $(SIGNOFF_JOBS) signoff/tulse.toml --release

# calibrate at one end of the supply and temperature range, read at the other, at each process corner
cross: netlists venv layout lumped $(COSIM)
	$(PYTHON) scripts/cross.py -j $(SIGNOFF_JOBS)

# whole-core dies with mismatch in every transistor through the macro bench, outside CI, beside the
# model's draws at the same corner, for example make dies CORNER=sf N=5 (scripts/dies.py). The dies
# run at trtol=1, and dies 1 and 2 run again at the default tolerance, one after the other beside
# them (signoff sim takes no single sample); scripts/dies.py compares die 1.
N ?= 5
DIES_RUN = build/dies/$(CORNER)
DIES_JOBS = $(shell n=$$(( $(SIGNOFF_JOBS) - 1 )); [ $$n -lt 1 ] && n=1; echo $$n)
# A draws row that misses its limit (timing_margin_model at sf, in signoff/pending) still leaves the
# parameters that the dies are judged against, so only a missing params.json stops the dies.
dies: check-corner check-dies netlists venv layout lumped $(COSIM)
	@status=0; \
	  signoff sim $(CONFIG) draws --corner $(CORNER) -j 1 --out $(DIES_RUN)/model || status=$$?; \
	  test -f $(DIES_RUN)/model/spec/draws/$(CORNER)/params.json || \
	    { echo "the draws bench left no $(DIES_RUN)/model/spec/draws/$(CORNER)/params.json"; exit 1; }; \
	  signoff sim dies/dies.toml macro --corner $(CORNER) --samples $(N) -j $(DIES_JOBS) --out $(DIES_RUN)/dies & dies=$$!; \
	  signoff sim dies/dies_default_tolerance.toml macro --corner $(CORNER) --samples 2 -j 1 --out $(DIES_RUN)/default & default=$$!; \
	  wait $$dies || status=$$?; wait $$default || status=$$?; \
	  $(PYTHON) scripts/dies.py --run $(DIES_RUN)/dies --corner $(CORNER) --dies $(N) \
	    --default-tolerance $(DIES_RUN)/default \
	    --params $(DIES_RUN)/model/spec/draws/$(CORNER)/params.json || exit $$?; \
	  exit $$status

# read SNM and write '1' margin, 40 fixed-seed mismatch samples
margins: check-corner netlists venv
	signoff sim $(CONFIG) snm --corner $(CORNER) --samples 40
	signoff sim $(CONFIG) wm1 --corner $(CORNER) --samples 40

# datasheet from the last signoff runs in build/signoff, at the commit that make test recorded beside
# each report, or at RUN for a run made otherwise. Until the model package is in the tree its sections
# are printed as not built; once it is, a missing model run stops the datasheet.
RUN ?=
DATASHEET_FLAGS := $(if $(RUN),--run $(RUN)) $(if $(wildcard model/__main__.py),,--allow-missing-model)
datasheet: venv
	@test -f build/signoff/tulse/report.json -a -f build/signoff/replica/report.json -a -f build/signoff/array/report.json || \
	  { echo "no signoff run in build/signoff: make test (or signoff run on each configuration) first"; exit 2; }
	$(PYTHON) scripts/datasheet.py --build build/signoff $(DATASHEET_FLAGS)

# read currents of the three cells and the calibration ratio
cellread: check-corner netlists
	signoff sim $(CONFIG) cellread --corner $(CORNER)

# a read of '0' after calibration with the ripple's falling edge stepped from 0.5 to 3.5 ns after the clock edge
RIPPLE_STEPS := 370.5n,371n,371.5n,372n,372.5n,373n,373.5n
ripple-window: check-corner netlists venv layout lumped $(COSIM)
	signoff sim $(CONFIG) ripplewin --corner $(CORNER) -j 4 --at find_window=0 --at ripple_delay=$(RIPPLE_STEPS)

# error model at one corner: the model bench (block runs, 1000 draws, a short transistor read), then
# the model again on that bench's parameters with ARGS, for example ARGS='--ripple 0.1 --draws 1000'
MODEL_RUN := build/signoff/tulse.sim.model/spec/model/$(CORNER)
model: check-corner check-model-args netlists venv layout lumped
	@$(PYTHON) -m model --check-args $(ARGS)
	@status=0; signoff sim $(CONFIG) model --corner $(CORNER) || status=$$?; \
	  test -f $(MODEL_RUN)/params.json || { echo "the model bench left no $(MODEL_RUN)/params.json"; exit 1; }; \
	  $(PYTHON) -m model --params $(MODEL_RUN)/params.json --out build/model/$(CORNER) $(ARGS) || exit $$?; \
	  exit $$status

# read waveforms of one sim run at tt, for the design notes
plot: netlists venv layout lumped
	signoff sim $(CONFIG) sim --corner tt
	$(PYTHON) scripts/plot_read.py build/signoff/tulse.sim.sim/spec/sim/tt/sim.raw doc/read_waveform.png

# own tests, then every configuration through signoff
unit: netlists venv lint $(COSIM)
	$(PYTHON) -m pytest -q tests

# The model's store of finished block runs starts empty, so that every block run of a test was made
# by it (model/blocks.py, run). A configuration in BESIDE runs beside the others on the cores and the
# memory that their whole-core runs leave (a replica run holds 0.45 GB); on a machine with none
# left it runs after them.
BESIDE := signoff/replica.toml
BESIDE_MB := 600
BESIDE_JOBS := $(shell n=$$(( ($(MEMORY_MB) - $(SIGNOFF_JOBS) * $(RUN_MB)) / $(BESIDE_MB) )); \
  c=$$(( $(CORES) - $(SIGNOFF_JOBS) )); [ $$n -gt $$c ] && n=$$c; [ $$n -gt 2 ] && n=2; [ $$n -lt 0 ] && n=0; echo $$n)

test: unit layout lumped
	@mkdir -p build
	@rm -rf build/blocks
	@echo "== signoff runs $(SIGNOFF_JOBS) jobs at once ($(CORES) cores, $(MEMORY_MB) MB), $(BESIDE_JOBS) beside for $(BESIDE)"
	@run() { \
	  config=$$1; jobs=$$2; name=$$(basename $$config .toml); \
	  commit=$$(git rev-parse HEAD 2>/dev/null || echo none); \
	  tree=clean; git status --porcelain --untracked-files=no 2>/dev/null | grep -q . && tree=modified; \
	  rm -f build/signoff/$$name.run; \
	  if [ "$$3" = shown ]; then signoff run -j $$jobs $$config 2>&1 | tee build/$$name.signoff.log; \
	  else signoff run -j $$jobs $$config > build/$$name.signoff.log 2>&1; fi; \
	  last=$$(tail -n 1 build/$$name.signoff.log); \
	  [ "$$(git rev-parse HEAD 2>/dev/null || echo none)" = "$$commit" ] || tree=modified; \
	  git status --porcelain --untracked-files=no 2>/dev/null | grep -q . && tree=modified; \
	  if [ -f build/signoff/$$name/report.json ]; then \
	    printf 'commit %s\ntree %s\nreport %s\n' $$commit $$tree \
	      $$(sha256sum build/signoff/$$name/report.json | cut -d' ' -f1) > build/signoff/$$name.run; \
	  fi; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0;; *) return 1;; esac; \
	}; \
	status=0; beside=""; \
	if [ $(BESIDE_JOBS) -gt 0 ]; then \
	  for config in $(BESIDE); do \
	    echo "== signoff run $$config, beside the others"; \
	    run $$config $(BESIDE_JOBS) & beside="$$beside $$!:$$config"; \
	  done; \
	fi; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  case " $(BESIDE) " in *" $$config "*) [ $(BESIDE_JOBS) -gt 0 ] && continue;; esac; \
	  echo "== signoff run $$config"; \
	  run $$config $(SIGNOFF_JOBS) shown || status=1; \
	done; \
	for entry in $$beside; do \
	  wait $${entry%%:*} || status=1; \
	  echo "== signoff run $${entry#*:} (ran beside the others)"; \
	  cat build/$$(basename $${entry#*:} .toml).signoff.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
