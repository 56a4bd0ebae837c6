# rein-centroid: netlists, the typical benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/rein_centroid.toml
TYPICAL := operating tempco psrr loop noise

.PHONY: all netlists run test signoff pending plots clean

all: netlists test

# generated netlists
netlists: cells/res_array.sp

cells/res_array.sp: cells/gen_res_array.py
	$(PYTHON) cells/gen_res_array.py $@

# the typical corner, one bench after another
run: netlists
	@for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# datasheet curves, from fresh runs at the three corners; each sim empties its own folder,
# so the waveforms are copied out after every run
plots: netlists
	@rm -rf build/plots
	@for corner in tt ss_cold ff_hot; do \
		for bench in tempco startup; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 >/dev/null || exit 1; \
			mkdir -p build/plots/$$bench; \
			cp -r build/signoff/rein_centroid.sim.$$bench/spec/$$bench/* build/plots/$$bench/; \
		done; \
	done
	$(PYTHON) doc/plots.py
