CORNER ?= tt
STAGE ?= transistor
BENCH ?= lock
ROOT := $(CURDIR)
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: deps test signoff check sim loop block plots clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the project's own tests
test: deps
	$(PYTHON) -m pytest -q

# the whole sign-off run
signoff: deps
	signoff run signoff/txpll.toml

# the README's test command: own tests, then the sign-off run
check: test signoff

# one signoff bench at one corner: make sim BENCH=lock CORNER=tt
sim:
	signoff sim signoff/txpll.toml $(BENCH) --corner $(CORNER)

# the lock bench outside signoff, with behavioural stand-ins if asked: make loop STAGE=osc CORNER=tt
loop:
	$(PYTHON) benches/txpll_bench.py lock --corner $(CORNER) --stage $(STAGE)

# one block bench at one corner: make block BLOCK=cp CORNER=tt
block:
	@test -n "$(BLOCK)" || { echo "set BLOCK"; exit 2; }
	mkdir -p build/run/$(BLOCK)-$(CORNER)
	$(PYTHON) benches/corner.py $(CORNER) > build/run/$(BLOCK)-$(CORNER)/header.spice
	{ cat $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit; echo "set num_threads=1"; } > build/run/$(BLOCK)-$(CORNER)/.spiceinit
	cd build/run/$(BLOCK)-$(CORNER) && SPICE_USERINIT_DIR=. ngspice -b $(ROOT)/benches/blocks/$(BLOCK).sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; grep -iE 'error|failed' run.log; exit $$status

# plots of the last lock run at a corner, outside signoff
plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/lock_transient.py build/run/lock-$(STAGE)-$(CORNER) doc/plots/lock_transient_$(CORNER).png \
	  "closed loop on transistors, $(CORNER) (schematic)"

# the control logic's bench around the model and its reset test
.PHONY: logic
logic: deps
	$(PYTHON) tb/run.py

clean:
	rm -rf build
