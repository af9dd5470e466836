CORNER ?= tt
RUN ?= full
CONFIG ?= txpll
SEED ?= 1
BENCH ?= lock
ROOT := $(CURDIR)
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PLOT_TITLE_lock = settling run, phase integrator for the oscillator and dividers
PLOT_TITLE_full = whole transistor loop

.PHONY: deps test signoff check sim loop lock-full loop-params band-hold block plots crossings layout layout-plot dcc-search duty-fit spur-plot noise-plot noise-gate drain-sweep flow tuning-curves clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the project's own tests
test: deps
	$(PYTHON) -m pytest -q

# the whole sign-off run: the drawn divider alone, then the TXPLL
signoff: deps layout
	signoff run signoff/qdiv.toml
	signoff run signoff/txpll.toml

# the README's test command: own tests, then the sign-off run
check: test signoff

# one signoff bench at one corner: make sim BENCH=lock CORNER=tt (CONFIG=qdiv for the drawn divider alone)
sim: layout
	signoff sim signoff/$(CONFIG).toml $(BENCH) --corner $(CORNER)

# the lock bench outside signoff (settling run and ten-cycle runs): make loop CORNER=tt
loop:
	$(PYTHON) benches/txpll_bench.py lock --corner $(CORNER)

# the whole transistor loop over 1.5 us and its error plot, about 60 CPU minutes: make lock-full CORNER=ff_hot
lock-full:
	$(PYTHON) benches/txpll_bench.py full --corner $(CORNER)
	$(MAKE) plots RUN=full CORNER=$(CORNER)

# loop model parameters of a corner from its block runs, outside signoff: make loop-params CORNER=ss
loop-params:
	$(PYTHON) benches/loop.py --corner $(CORNER) --params tests/cases/loop_params_$(CORNER).json

# band and pump code calibrated at one temperature extreme and kept at the other, one supply at a time, tt, ss and ff,
# about 23 CPU minutes in two runs at a time
band-hold:
	$(PYTHON) benches/band_hold.py

# one block bench at one corner: make block BLOCK=cp CORNER=tt
block:
	@test -n "$(BLOCK)" || { echo "set BLOCK"; exit 2; }
	mkdir -p build/run/$(BLOCK)-$(CORNER)
	$(PYTHON) benches/corner.py $(CORNER) > build/run/$(BLOCK)-$(CORNER)/header.spice
	{ cat $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit; echo "set num_threads=1"; } > build/run/$(BLOCK)-$(CORNER)/.spiceinit
	cd build/run/$(BLOCK)-$(CORNER) && SPICE_USERINIT_DIR=. ngspice -b $(ROOT)/benches/blocks/$(BLOCK).sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; grep -iE 'error|failed' run.log; exit $$status

# the drawn quadrature divider: build/layout/qdiv.mag and build/gds/qdiv.gds
layout:
	mkdir -p build
	rm -f build/gds/qdiv.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/qdiv.tcl \
	  < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s build/gds/qdiv.gds || { tail -20 build/layout.log; exit 1; }

# plot of the drawn divider from its GDS
layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} -m pip install --quiet matplotlib
	$${PYTHON_EXE:-$(PYTHON)} doc/plots/qdiv_layout.py build/gds/qdiv.gds doc/plots/qdiv_layout.png

# the trim search with the controller's own timing, the logic in Icarus, about 75 CPU minutes: make dcc-search CORNER=tt SEED=1
dcc-search:
	$(PYTHON) benches/dcc_search.py --corner $(CORNER) --seed $(SEED)

# duty cycle and Q delay of every trim code at tt and ff, 1.71 V, -40 and 125 °C, about 9 CPU minutes
duty-fit:
	$(PYTHON) benches/duty_fit.py

# the shortest bench of every block at the crossings of the ranges, about 250 CPU minutes at two runs at a time
crossings:
	$(PYTHON) benches/crossings.py --jobs 2

# error plot of the last settling run (RUN=lock) or whole transistor loop (RUN=full) at a corner
plots: deps
	$(PYTHON) doc/plots/lock_transient.py build/run/$(RUN)-$(CORNER) doc/plots/loop_$(RUN)_$(CORNER).png \
	  "$(PLOT_TITLE_$(RUN)), $(CORNER), schematic"

# the control logic's bench around the model and its reset test
.PHONY: logic
logic: deps
	$(PYTHON) tb/run.py

# the spur bench at one corner and its ripple plot: make spur-plot CORNER=ff_hot
spur-plot: deps
	mkdir -p build
	$(PYTHON) benches/spur.py --corner $(CORNER) > build/spur-$(CORNER).txt
	$(PYTHON) doc/plots/spur.py build/run/spur-$(CORNER) build/spur-$(CORNER).txt doc/plots/spur_$(CORNER).png \
	  "$(CORNER), schematic: vctrl ripple and reference spurs"

# the noise bench at one corner and its phase noise plot: make noise-plot CORNER=ss
noise-plot: deps
	mkdir -p build
	$(PYTHON) benches/noise.py --corner $(CORNER) > build/noise-$(CORNER).txt
	$(PYTHON) doc/plots/phase_noise.py build/run/noise-$(CORNER) doc/plots/phase_noise_$(CORNER).png

# flicker cross-checks of the oscillator and its twin: make noise-gate CORNER=ss
noise-gate:
	mkdir -p build
	$(PYTHON) benches/vco_noise.py --corner $(CORNER) --gate --tag gate > build/noise-gate-$(CORNER).txt

# the oscillator's phase noise against its drain resistor, about 30 CPU minutes at two runs at a time: make drain-sweep CORNER=tt
drain-sweep: deps
	$(PYTHON) benches/drain_sweep.py --corner $(CORNER)

# the control logic through the OpenROAD flow, timed at its slow and fast corners, outside signoff
flow:
	$(PYTHON) benches/flow.py

# tuning curves of every band at tt, ss and ff, about 10 CPU minutes
tuning-curves: deps
	$(PYTHON) doc/plots/tuning_curves.py doc/plots/tuning_curves.png tt ss ff

clean:
	rm -rf build
