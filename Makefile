PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: build typ test clean gds layout picture tolerance crossed supply_step carry model flow logic datasheet

build: build/ring/ring.so

build/ring/ring.so: rtl/ring.sv rtl/ring_bridge.sv
	rm -rf build/ring && mkdir -p build/ring
	cd build/ring && ngspice vlnggen ../../rtl/ring_bridge.sv ../../rtl/ring.sv > vlnggen.log 2>&1
	@# vlnggen names the library after a .v argument and has none here
	mv build/ring/.so $@

MAGIC ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/layout/hold_array.gds

build/layout/hold_array.gds: layout/hold_array.tcl
	mkdir -p build/layout && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/hold_array.tcl $@ > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout: build gds
	$(SIGNOFF) run signoff/hold_array.toml
	$(SIGNOFF) sim signoff/secdl.toml line --corner tt
	$(SIGNOFF) sim signoff/secdl.toml sfdr --corner tt

picture: doc/hold_array_layout.png

doc/hold_array_layout.png: build/layout/hold_array.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

tolerance: build gds
	$(SIGNOFF) sim signoff/secdl.toml sfdr --corner tt
	$(PYTHON) benches/tolerance.py

# a crossed corner that misses a row is a finding, so both benches run whatever the first gives
crossed: build gds
	-$(SIGNOFF) sim benches/corners/crossed.toml line
	-$(SIGNOFF) sim benches/corners/crossed.toml sfdr --at vin_pp=0.4
	-$(SIGNOFF) sim benches/corners/crossed.toml bias

# vhold overshoot after a supply step from 1.8 to 1.98 V, from 18 V/us down to 1.8 mV/us
supply_step:
	$(SIGNOFF) sim benches/corners/crossed.toml supply_step --corner tt,ss_cold,ff_hot --at vdd=1.98 \
	  --at rise_ns=10,20,50,100,200,300,500,1000,2000,5000,10000,20000,50000,100000

# share of the previous output and its cube at the locked corners
carry: build gds
	$(SIGNOFF) sim benches/corners/crossed.toml carry --corner tt,ss_cold,ff_hot

typ: build gds
	$(SIGNOFF) sim signoff/secdl.toml line --corner tt
	$(PYTHON) benches/line.py --print build/signoff/secdl.sim.line/spec/line/tt

# pytest and every configuration run side by side, because the line's long benches leave
# cores idle; each log is printed whole once its run has ended
test: build gds
	@mkdir -p build/test; \
	$(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1 & runs="$$!:pytest"; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/test/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  name=$${run#*:}; \
	  wait $${run%%:*} || status=1; \
	  case $$name in pytest) echo "== pytest" ;; *) echo "== $(SIGNOFF) run signoff/$$name.toml" ;; esac; \
	  cat build/test/$$name.log; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

model: build gds
	$(SIGNOFF) sim signoff/secdl.toml model --corner tt
	@grep -h -E '^[a-z0-9_]+ = ' build/signoff/secdl.sim.model/spec/model/tt*/command.log

flow:
	sh flow/run.sh

logic:
	$(PYTHON) tests/logic/run.py

# from the last make test, whose signoff runs it names
datasheet: picture
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
