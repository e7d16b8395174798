# Wakeref build and benches

PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
TEMP ?=
VDD ?=
SEED ?=
BENCH ?= wake
SIM ?=
CONFIG = signoff/wakeref.toml
LEAVES = qarray ota bgres mirror otabias startup ladder

.PHONY: all size ladder gds layout picture sim trim wake codes poles crossings model records datasheet test signoff clean

all: size

# Sizes from gm/ID tables, and the generated ladder
size: ladder
	$(PYTHON) -m wakeref.sizing netlist/sizes.spice

ladder:
	$(PYTHON) netlist/gen_ladder.py

# Drawn blocks from the device generators, four at a time, then the top cell and its LEF;
# then DRC, LVS and extraction of every block and of the macro
gds:
	$(MAKE) -j4 $(LEAVES:%=leaf-%)
	$(PYTHON) layout/wakeref.py

# Not phony, because make applies no pattern rule to a phony target; no file of these names is made
leaf-%:
	$(PYTHON) layout/$*.py

layout: gds
	signoff run signoff/core.toml --only drc,lvs,pex
	signoff run signoff/macro.toml --only drc,lvs,pex,lef

# Picture of the macro for the README and the datasheet
picture: gds
	$(PYTHON_EXE) doc/macro_layout.py

# One bench at one corner, through the sign-off tool's model loading
sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) --out build/sim/$(BENCH)-$(CORNER)

# Untrimmed VREF, the code and the trimmed VREF of one corner and mismatch seed
trim:
	CORNER=$(CORNER) SEED=$(SEED) TEMP=$(or $(TEMP),27) VDD=$(VDD) $(PYTHON) -m wakeref.bench trim

# Power-down and wake-up at one corner
wake: gds
	signoff sim $(CONFIG) wake --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --out build/sim/wake-$(CORNER)

# Ladder code sweep (step linearity)
codes:
	CORNER=$(CORNER) $(PYTHON) -m wakeref.bench deck bench/ladder_codes.sp

# Loop figures and the closed-loop poles and zeros at the three corners, on the extracted core
poles: gds
	for corner in tt ss ff; do \
	  rm -rf build/poles/$$corner; signoff sim $(CONFIG) loop --corner $$corner --out build/poles/$$corner >/dev/null || exit 1; \
	done
	$(PYTHON) -m wakeref.loopfit build/poles/tt/spec/loop/tt build/poles/ss/spec/loop/ss build/poles/ff/spec/loop/ff

# Short benches at the crossings of process, passives, temperature and supply, two runs at a time,
# then supply rejection and gain margin over the 30 mismatch samples at each crossing
crossings:
	$(PYTHON) -m wakeref.crossings
	$(PYTHON) -m wakeref.crossings --mismatch

# Verilog-A model fitted from block runs of one corner, against the transistors
model: gds
	rm -rf build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/wakeref_model.mod build/model/wakeref_$(CORNER).mod

# Long records with the typical model: trim over temperature for a population, supply and code
build/model/wakeref_tt.mod:
	$(MAKE) model CORNER=tt

records: build/model/wakeref_tt.mod
	$(PYTHON) -m wakeref.records build/model/wakeref_tt.mod

# Datasheet from the sign-off run, which is made first only if it is missing
datasheet: build/datasheet/vref_codes.txt
	@if [ ! -f build/signoff/wakeref/report.json ]; then \
	  echo "datasheet: no sign-off run in build/signoff/wakeref, running signoff run $(CONFIG)"; \
	  $(MAKE) gds || exit 1; \
	  signoff run $(CONFIG); status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	fi
	$(PYTHON) -m wakeref.datasheet $(foreach folder,$(SIM),--sim $(folder))

# VREF at every trim code, whole macro at tt
build/datasheet/vref_codes.txt: bench/vref_codes.sp $(wildcard netlist/*.spice)
	mkdir -p build/datasheet
	CORNER=tt $(PYTHON) -m wakeref.bench deck bench/vref_codes.sp > $@.tmp
	mv $@.tmp $@

test:
	$(PYTHON) -m pytest -q tests

signoff: size gds
	signoff run $(CONFIG)

clean:
	rm -rf build
