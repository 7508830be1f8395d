# skodel: simulations, tests and sign-off

CONFIG := signoff/skodel.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: sim bench test check signoff crossings clean

# whole modulator at the typical corner
sim:
	signoff sim $(CONFIG) modulator --corner $(CORNER)

# one bench, e.g. make bench BENCH=sampler CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff:
	@bash -c 'TIMEFORMAT="sign-off CPU time: %U s user, %S s system, %R s wall"; time signoff run -j $(JOBS) $(CONFIG)'

check: test signoff

# each block's shortest bench once at the corner crossings, outside CI; writes doc/crossings.md
CROSSING_BENCHES := clockgen integrator1_loop integrator2_loop ota1_gain ota1_boost_loop integrator1 sampler modulator
CROSSINGS := signoff sim crossings/skodel_crossings.toml $(CROSSING_BENCHES) \
	--corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0 -j $(JOBS) --out build/crossings
crossings:
	-$(CROSSINGS)
	python3 crossings/report.py build/crossings "$(subst -j $(JOBS) ,,$(CROSSINGS))" > build/crossings.md
	mv build/crossings.md doc/crossings.md

clean:
	rm -rf build
