# rein-centroid: netlists, the drawn core, the typical benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/rein_centroid.toml
TYPICAL := operating tempco psrr loop noise
LAYOUTS := pnp_array res_array input_quad
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout layout-plots run test signoff pending plots convergence crossings faults force clean

all: netlists layout test

# The Python packages that the model, the tests and the plots import, installed into the
# interpreter that runs them whenever requirements.txt changes.
DEPS := build/requirements.stamp

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# generated netlists
netlists: cells/res_array.sp cells/trim_dac.sp

cells/res_array.sp: cells/gen_res_array.py
	$(PYTHON) cells/gen_res_array.py $@

cells/trim_dac.sp benches/nodeset_dac.sp benches/nodeset_dac_open.sp &: cells/gen_trim_dac.py
	$(PYTHON) cells/gen_trim_dac.py cells/trim_dac.sp

# drawn core: each script draws its cell and writes build/layout/CELL.gds.
# Magic exits 0 after a script error, so the GDS is removed first and its absence fails.
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

layout-plots: $(LAYOUTS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	GDS=$< PNG=$@ klayout -zz -r layout/png.py

# the typical corner, one bench after another
run: netlists layout
	@for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test: netlists $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout $(DEPS)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# the planted-bug patches, rewritten against today's files after a circuit change
faults:
	$(PYTHON) tests/faults/regen.py

# the operating and tempco figures at every corner, with the configured tolerances and ten times
# tighter ones, side by side
TIGHTER := -D reltol=1e-6 -D abstol=1e-15 -D vntol=1e-9

convergence: netlists layout
	signoff sim $(CONFIG) operating tempco --samples 0 --out build/convergence/configured >/dev/null
	signoff sim $(CONFIG) operating tempco --samples 0 $(TIGHTER) --out build/convergence/tighter >/dev/null
	@{ paste -d, build/convergence/configured/spec/values.csv build/convergence/tighter/spec/values.csv \
		| awk -F, '{ print $$1, $$2, $$3, $$8, $$4 }'; \
	for corner in tt ss_cold ff_hot; do \
		printf 'vref_at_27C %s %s %s V\n' $$corner \
			$$(awk '/^vref_27 *=/ { print $$3 }' build/convergence/configured/spec/tempco/$$corner/run.log) \
			$$(awk '/^vref_27 *=/ { print $$3 }' build/convergence/tighter/spec/tempco/$$corner/run.log); \
	done; } | column -t

# crossings of the specification's ranges, run once outside CI: passive corners against
# transistor corners, the skew processes when cold, and each extreme process at the other end
# of the supply range. Rows that hold only at tt miss at these corners, and signoff sim then
# exits non-zero, so make goes on past each run (the leading -) and every figure is printed.
CROSSING_BENCHES := operating line psrr loop tail_loop miller_loop startup enable ramp step latch

crossings: netlists layout
	-signoff sim signoff/crossings/rein_centroid_crossings.toml $(CROSSING_BENCHES) \
		--corner ss_low_rc,ff_high_rc,sf_cold,fs_cold --samples 0 -j $(JOBS) --out build/crossings/passives_and_skew
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at vdd=2.0 --samples 0 -j $(JOBS) --out build/crossings/ss_2v0
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.6 --samples 0 -j $(JOBS) --out build/crossings/ff_1v6

# Recorded runs for the datasheet, outside CI: 1 uA forced into VREF for 50 us, then a resistor
# of 10 or 50 kOhm from VREF to a source at nominal VREF. Each table line is a run's figures, and
# a figure missing from a run's log stops the target.
FORCE := signoff/force/rein_centroid_force.toml
CORNERS := tt,ss_cold,ff_hot
figures = awk -v label="$(1)" -v names='$(2)' 'BEGIN { count = split(names, name) } \
	$$2 == "=" { value[$$1] = $$3 } \
	END { line = label; for (i = 1; i <= count; i++) { \
		if (!(name[i] in value)) { print "no " name[i] " in " FILENAME >"/dev/stderr"; exit 1 } \
		line = line " " value[name[i]] }; print line }'

force: netlists layout
	@mkdir -p build/force
	signoff sim $(FORCE) force --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/force/current >build/force/current.log
	signoff sim $(FORCE) force_resistor --corner $(CORNERS) --at load_ohms=10k,50k --samples 0 -j $(JOBS) \
		--out build/force/resistor >build/force/resistor.log
	@{ echo corner vref_forced_V iptat_forced_uA recover_us; \
	for corner in tt ss_cold ff_hot; do \
		$(call figures,$$corner,vref_forced iptat_forced_ua force_recover_us) \
			build/force/current/spec/force/$$corner/run.log || exit 1; \
	done; } >build/force/current.txt
	@{ echo corner resistor vref_V vref_min_V vref_max_V iptat_uA iptat_min_uA iptat_max_uA into_vref_uA; \
	for corner in tt ss_cold ff_hot; do for ohms in 10k 50k; do \
		$(call figures,$$corner $$ohms,vref_on vref_on_min vref_on_max iptat_on_ua iptat_on_min_ua iptat_on_max_ua inflow_ua) \
			build/force/resistor/spec/force_resistor/$${corner}_load_ohms_$$ohms/run.log || exit 1; \
	done; done; } >build/force/resistor.txt
	@column -t build/force/current.txt; echo; column -t build/force/resistor.txt

clean:
	rm -rf build

# datasheet curves, from fresh runs at the three corners: the benches without mismatch, then
# the model's yield on its two seeds
PLOT_BENCHES := startup psrr loop noise trim_codes model
JOBS ?= 4

plots: netlists layout $(DEPS)
	@rm -rf build/plots
	signoff sim $(CONFIG) $(PLOT_BENCHES) --samples 0 -j $(JOBS) --out build/plots/runs >build/plots.log
	signoff sim $(CONFIG) yield -j $(JOBS) --out build/plots/yield >>build/plots.log
	$(PYTHON) doc/plots.py

# Recorded runs for the datasheet, outside CI: the output impedance, the loop with 3 nF behind a
# series resistor, and start-up into such filters, at the three corners on two processes. The
# table goes to build/zout/table.txt and the curve of Re(Zout) to doc/zout.png.
ZOUT := signoff/zout/rein_centroid_zout.toml
ZOUT_OHMS := 10,1k,3k,10k,15k,20k,30k,100k,300k

.PHONY: zout zout-plot

zout: netlists layout
	@rm -rf build/zout && mkdir -p build/zout
	signoff sim $(ZOUT) zout --corner $(CORNERS) --samples 0 -j 2 --out build/zout/impedance >build/zout/impedance.log
	signoff sim $(ZOUT) zout_loop --corner $(CORNERS) --at rc_ohms=$(ZOUT_OHMS) --samples 0 -j 2 \
		--out build/zout/loop >build/zout/loop.log
	signoff sim $(ZOUT) zout_startup --corner $(CORNERS) --at rc_farads=3n --at rc_ohms=1k,10k,100k --samples 0 -j 2 \
		--out build/zout/startup_3n >build/zout/startup_3n.log
	signoff sim $(ZOUT) zout_startup --corner $(CORNERS) --at rc_farads=100p,1n --at rc_ohms=10k --samples 0 -j 2 \
		--out build/zout/startup_small >build/zout/startup_small.log
	$(PYTHON) signoff/zout/table.py build/zout >build/zout/table.txt
	@cat build/zout/table.txt
	$(MAKE) --no-print-directory zout-plot

zout-plot:
	$(PYTHON) -c 'import sys; sys.path.insert(0, "doc"); import plots; plots.zout()'

.PHONY: spread trim-prediction

# The model's spread of VREF(125 C) - VREF(27 C) and VREF(-40 C) - VREF(27 C) against 40 transistor
# samples of the tempco bench, each corner at its own supply, run once outside CI.
spread: netlists layout
	@mkdir -p build/model
	signoff sim $(CONFIG) tempco --corner ss_cold,ff_hot --samples 40 -j 2 --out build/model/spread >build/model/spread.log
	signoff sim $(CONFIG) yield --corner ss_cold --at vdd=1.6 -j 2 --out build/model/spread_ss >build/model/spread_model.log
	signoff sim $(CONFIG) yield --corner ff_hot --at vdd=2.0 -j 2 --out build/model/spread_ff >>build/model/spread_model.log
	$(PYTHON) -m model.spread build/model/spread/spec/tempco build/model/spread_ss/spec/yield \
		build/model/spread_ff/spec/yield

# The model's box after a trim at 27 C and 1.8 V by the test procedure, on its two seeds at each
# corner, run once outside CI (the row trim_model_share runs the same bench in CI and judges only
# the share). A signoff sample is at least two runs, so each corner prints both seeds.
TRIM_FIGURES := trim_box_pct trim_worst_box_pct trim_high_pct trim_low_pct trim_margin_pct trim_within_pct \
	trim_error_27_pct trim_code_low trim_code_high trim_moved_pct trim_target_offset_pct trim_fine_step_27_mv \
	trim_coarse_step_27_mv trim_wrap_step_27_mv sigma_offset_mv spread_125_mv

trim-prediction: netlists layout
	@mkdir -p build/model
	signoff sim signoff/records/model_trim.toml trim --corner $(CORNERS) --at vdd=1.8 --samples 2 -j 2 \
		--out build/model/trim >build/model/trim.log
	@{ echo corner seed box_pct worst_box_pct high_pct low_pct margin_pct within_0.75_pct error_27C_pct code_low \
		code_high moved_pct target_offset_pct fine_step_27C_mV coarse_step_27C_mV wrap_step_27C_mV sigma_offset_mV \
		spread_125_mV; \
	for corner in tt ss_cold ff_hot; do for seed in 1 2; do \
		$(call figures,$$corner $$seed,$(TRIM_FIGURES)) \
			build/model/trim/spec/trim/$${corner}_vdd_1.8_sample_$$seed/command.log || exit 1; \
	done; done; } >build/model/trim.txt
	@column -t build/model/trim.txt

# The README's results tables, from a `signoff run` of every configuration whose folders are in
# RUNS (build/signoff after `make signoff` and the drawn blocks' runs, or those of a CI clone).
RUNS ?= build/signoff
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: results

results:
	$(PYTHON) doc/results.py $(RUNS) $(COMMIT)
