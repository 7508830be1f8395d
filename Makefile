# skodel: simulations, tests and sign-off

CONFIG := signoff/skodel.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

PYTHON_EXE ?= python3
KIT := ihp-sg13g2
NEED = PYTHON_EXE="$(PYTHON_EXE)" bash tools/need.sh
INPUT_CORE := circuits/input_core.spice circuits/bootstrap.spice circuits/dacsw.spice \
	circuits/ota1.spice circuits/gainboost.spice circuits/cmfb.spice circuits/powerdown.spice
BENCHES = $(shell awk '/^\[\[/ {table = $$1} table == "[[bench]]" && $$1 == "name" \
	{gsub(/"/, "", $$3); printf "%s ", $$3}' $(CONFIG))

.PHONY: sim bench test check signoff crossings unchopped-offset gds layout plots clean

# whole modulator at the typical corner, then its results table
# signoff's own lines go to build/sim.log, since they mark every row as met on the schematic
# while the input core is extracted.
sim: layout
	@$(NEED) signoff ngspice kit=$(KIT)
	rm -rf build/sim
	@status=0; \
	signoff sim $(CONFIG) modulator --corner $(CORNER) -j $(JOBS) --out build/sim \
		> build/sim.log 2>&1 || { status=1; cat build/sim.log; }; \
	python3 tools/sim_table.py build/sim || status=1; \
	echo "signoff's own output: build/sim.log"; \
	exit $$status

# one bench, e.g. make bench BENCH=sampler CORNER=ss_hot
ifeq ($(strip $(BENCH)),)
bench:
	@echo "usage: make bench BENCH=NAME [CORNER=tt], for example make bench BENCH=sampler CORNER=ss_hot"
	@echo "benches of $(CONFIG): $(BENCHES)"
	@exit 2
else
bench: layout
	@$(NEED) signoff ngspice $(if $(filter decimator,$(BENCH)),iverilog) kit=$(KIT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)
endif

test:
	python3 -m pytest -q tests

# the drawn input core, and its extracted netlist with the fingers folded
gds: build/gds/input_core.gds
layout: build/extracted/input_core.folded.spice

build/gds/input_core.gds: $(wildcard layout/*.py)
	@$(NEED) klayout kit=$(KIT)
	mkdir -p build/gds
	$(PYTHON_EXE) layout/input_core.py $@

build/extracted/input_core.folded.spice: build/gds/input_core.gds layout/fold.py $(INPUT_CORE)
	@$(NEED) signoff kit=$(KIT)
	signoff extract -D folded= signoff/input_core.toml input_core
	python3 layout/fold.py build/extracted/input_core.spice $@

signoff: layout
	@$(NEED) signoff ngspice iverilog kit=$(KIT)
	@bash -c 'TIMEFORMAT="sign-off CPU time: %U s user, %S s system, %R s wall"; status=0; \
	time signoff run -j $(JOBS) signoff/input_core.toml || status=1; \
	time signoff run -j $(JOBS) $(CONFIG) || status=1; exit $$status'

check: test signoff

# each block's shortest bench once at the corner crossings, outside CI; writes doc/crossings.md
CROSSING_BENCHES := clockgen integrator1_loop integrator2_loop ota1_gain ota1_boost_loop integrator1 sampler \
	modulator powerdown
CROSSINGS := signoff sim crossings/skodel_crossings.toml $(CROSSING_BENCHES) \
	--corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0 -j $(JOBS) --out build/crossings
# power-down leakage where it peaks
CROSSINGS_PD := signoff sim crossings/skodel_crossings.toml powerdown \
	--corner ff_hot_high --samples 0 --out build/crossings_pd
crossings: layout
	@$(NEED) signoff ngspice kit=$(KIT)
	-$(CROSSINGS)
	-$(CROSSINGS_PD)
	python3 crossings/report.py build/crossings "$(subst -j $(JOBS) ,,$(CROSSINGS))" \
		build/crossings_pd "$(CROSSINGS_PD)" > build/crossings.md
	mv build/crossings.md doc/crossings.md

# the first integrator's offset with chop held low, once, outside CI
build/integrator1_unchopped.spice: benches/integrator1.spice
	mkdir -p build
	sed 's/^vchop chop_s 0 pwl(0 0 {tramp} {vdd})$$/vchop chop_s 0 0/' $< > $@
	grep -q '^vchop chop_s 0 0$$' $@
unchopped-offset: layout build/integrator1_unchopped.spice
	@$(NEED) signoff ngspice kit=$(KIT)
	signoff sim records/unchopped.toml integrator1_unchopped --corner tt -j $(JOBS) --out build/unchopped

clean:
	rm -rf build

# the layout picture of the datasheet, from the built GDS
doc/input_core_layout.png: build/gds/input_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# the datasheet's model plots, from the model runs of a sign-off at tt and at the worst corner
plots:
	python3 doc/plots.py build/signoff/skodel/spec/model/tt build/signoff/skodel/spec/model/ss_hot
