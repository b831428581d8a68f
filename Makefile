PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: build typ test clean

build: build/ring/ring.so

build/ring/ring.so: rtl/ring.sv rtl/ring_bridge.sv
	rm -rf build/ring && mkdir -p build/ring
	cd build/ring && ngspice vlnggen ../../rtl/ring_bridge.sv ../../rtl/ring.sv > vlnggen.log 2>&1
	@# vlnggen names the library after a .v argument and has none here
	mv build/ring/.so $@

typ: build
	$(SIGNOFF) sim signoff/secdl.toml line --corner tt
	$(PYTHON) benches/line.py --print build/signoff/secdl.sim.line/spec/line/tt

test: build
	$(PYTHON) -m pytest -q tests
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
