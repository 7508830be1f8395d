# skodel: simulations, tests and sign-off

CONFIG := signoff/skodel.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: sim bench test check signoff clean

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

clean:
	rm -rf build
