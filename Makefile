CORNER ?= tt
ROOT := $(CURDIR)
PYTHON ?= python3

.PHONY: block clean

# one block bench at one corner: make block BLOCK=cp CORNER=tt
block:
	@test -n "$(BLOCK)" || { echo "set BLOCK"; exit 2; }
	mkdir -p build/run/$(BLOCK)-$(CORNER)
	$(PYTHON) benches/corner.py $(CORNER) > build/run/$(BLOCK)-$(CORNER)/header.spice
	cd build/run/$(BLOCK)-$(CORNER) && ngspice -b $(ROOT)/benches/blocks/$(BLOCK).sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; grep -iE 'error|failed' run.log; exit $$status

clean:
	rm -rf build
