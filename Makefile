PYTHON ?= python3
CONFIG := signoff/frameflash.toml
COSIM := build/cosim/wake_seq_cosim.so
DEMO := build/signoff/frameflash.sim.ramp/spec/ramp/tt

.PHONY: all deps cosim demo test signoff clean

all: cosim

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# SEQUENCER FOR D_COSIM
# vlnggen names its library after the first .v file it is given and the sources are .sv,
# so the library is renamed after the build.
cosim: $(COSIM)

$(COSIM): rtl/wake_seq.sv rtl/wake_seq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module wake_seq_cosim \
		../../rtl/wake_seq_cosim.sv ../../rtl/wake_seq.sv > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# MAIN JOB
# The whole converter at typical on the ramp bench: codes printed, plot in build/demo.png.
demo: deps cosim pex
	signoff sim $(CONFIG) ramp --corner tt
	$(PYTHON) -m python.demo $(DEMO) build/demo.png

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim pex
	signoff run $(CONFIG)

# SLICE LAYOUT
# Magic draws the comparator slice into build/layout; the picture is taken from its GDS.
.PHONY: layout layout-png pex

layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl < /dev/null > build/layout.log 2>&1
	grep -q '^slice: ' build/layout.log || { cat build/layout.log; exit 1; }

# The netlist that the converter's runs simulate: Magic's extraction of the slice, through
# signoff's extraction (which also matches it to the schematic), with each device's fingers
# written as one kit instance by python/pex_merge.py.
pex: layout
	signoff extract signoff/slice.toml slice > build/pex.log 2>&1 || { cat build/pex.log; exit 1; }
	$(PYTHON) -m python.pex_merge build/extracted/slice.spice build/layout/slice_pex.spice

layout-png: layout
	$(or $(PYTHON_EXE),python3) layout/slice_png.py build/layout/slice.gds doc/slice_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# DATASHEET
# The electrical characteristics table and the plots of doc/datasheet.rst, from the run
# folders of the last whole `make signoff` (or CI) run.
.PHONY: datasheet
datasheet: deps
	test -f build/signoff/frameflash/spec/values.csv || { echo "run make signoff first"; exit 1; }
	$(PYTHON) -m python.datasheet build/signoff/frameflash/spec doc

# MODEL
# The model bench at tt: block benches, parameters, and the model's records, in build/model.
.PHONY: model
model: deps pex
	signoff sim $(CONFIG) model --corner tt --out build/model

# SEQUENCER BENCHES
# The self-checking bench around the model and the reset test, both in Icarus.
.PHONY: seq seqreset
seq:
	$(PYTHON) -m python.seq seq build/seq
seqreset:
	$(PYTHON) -m python.seq seqreset build/seqreset

# SEQUENCER FLOW
# wake_seq through the stock OpenROAD flow to the final report after routing, in build/flow;
# prints the worst setup and hold slack of its slow and fast corners and the violations.
.PHONY: flow
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build

# STUDIES OUTSIDE CI
# A single common mode can be run as make ramp-cm COMMON_MODES=1.3.
STUDY := studies/ramp.toml

.PHONY: ramp-cm ramp-mismatch crossings

ramp-cm: deps pex
	rm -f build/ramp_cm.txt
	signoff sim $(STUDY) ramp_cm $(if $(COMMON_MODES),--at common_mode=$(COMMON_MODES)) --out build/ramp_cm > build/ramp_cm.log || { cat build/ramp_cm.log; exit 1; }
	$(PYTHON) -m python.summary build/ramp_cm ramp_cm_codes ramp_cm_transitions --title "Ramp at input common modes, tt" --write build/ramp_cm.txt

ramp-mismatch: deps pex
	rm -f build/ramp_mismatch.txt
	signoff sim $(STUDY) ramp_seeds --out build/ramp_mismatch > build/ramp_mismatch.log || { cat build/ramp_mismatch.log; exit 1; }
	$(PYTHON) -m python.summary build/ramp_mismatch ramp_seed_codes ramp_seed_transitions --points 10 --title "Ramp with mismatch, tt" --write build/ramp_mismatch.txt

crossings: deps pex
	rm -f build/crossings.txt build/crossings_ramp.txt
	signoff sim signoff/crossings.toml swing startup stability clocks encoder --out build/crossings > build/crossings.log || { cat build/crossings.log; exit 1; }
	signoff sim $(STUDY) ramp_crossings --out build/crossings_ramp > build/crossings_ramp.log || { cat build/crossings_ramp.log; exit 1; }
	$(PYTHON) -m python.summary build/crossings_ramp ramp_crossing_codes ramp_crossing_transitions --points 2 --title "Ramp at the crossings" --write build/crossings_ramp.txt
	cat build/crossings.log build/crossings_ramp.txt > build/crossings.txt
