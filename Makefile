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
demo: deps cosim
	signoff sim $(CONFIG) ramp --corner tt
	$(PYTHON) -m python.demo $(DEMO) build/demo.png

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
