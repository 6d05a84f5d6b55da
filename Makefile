# cromag build: netlists, benches, sign-off and tests

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := cromag_core cromag_bias cromag_load cromag_cmfb cromag_caldac cromag_comp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH ?= channel
CORNER ?= tt
CONFIG := signoff/cromag.toml
comma := ,

.PHONY: all deps netlist rtl layout sim signoff test flow crossings plots coverage sweep model-drift dac-dnl comp-offset clean

all: deps netlist rtl layout

# Python packages the scripts and the model import
deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem 3.4 writes the top level as a commented subcircuit: uncomment it and drop .end
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# Icarus images of the search logic: the testbench, and the wrapper for ngspice d_cosim
RTL := rtl/cromag_search.sv

rtl: build/rtl/tb_cromag_search.vvp build/rtl/cromag_search_cosim.vvp build/rtl/cromag_search_cosim.inc

build/rtl/%.vvp: tb/%.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s $* -o $@ $(RTL) $<

# d_cosim model for benches/search_cosim.inc, with the path that Icarus opens
build/rtl/cromag_search_cosim.inc: build/rtl/cromag_search_cosim.vvp
	printf '.model cromag_search_logic d_cosim simulation="ivlng" sim_args=["%s"]\n' $(CURDIR)/$< > $@

# The drawn core. Magic leaves EXTBlock out of its GDS, so extblock.py puts it
# over each rppd; the klayout module is in $(PYTHON_EXE).
PYTHON_EXE ?= python3
layout: build/layout/cromag_core.gds
build/layout/cromag_core.gds: layout/cromag_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/cromag_core.tcl < /dev/null > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/cromag_core_magic.gds $@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	for config in signoff/cromag.toml signoff/cromag_core.toml; do signoff run $$config || exit 1; done

test: all
	python3 -m pytest -q tests

# The search logic through the stock OpenROAD flow, timed at slow and fast
# (build/flow). The flow bench of cromag.toml runs the same script.
flow:
	python3 flow/flow.py

# Corner crossings, outside CI, one bench a job (make -j4 crossings). Each line
# of build/crossings/summary.txt is one bench at one crossing; a run that fails
# is kept in the summary too.
CROSSINGS := ss_hot ff_cold ff_hot_low sf fs ss_res_bcs ff_res_wcs
CROSSING_BENCHES := cm calrange startup opmargin boostloop cmloop
crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt) build/crossings/cm_trimmed.txt
	cat $^ > build/crossings/summary.txt
	cat build/crossings/summary.txt

# cm, opmargin and cmloop run at each sensor bias; each run's folder is kept beside its log
CROSSING_AT_cm := --at bias_scale=0.8,1.0,1.2
CROSSING_AT_opmargin := --at bias_scale=0.8,1.0,1.2
CROSSING_AT_cmloop := --at bias_scale=0.8,1.0,1.2
# cm with Icaln at the null of a 1.08 uA sensor offset at bias_scale 1.2, where
# the output sinks run lowest: fast and hot at low supply only
build/crossings/cm_trimmed.txt: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/crossings/cm_trimmed.ff_hot_low crossings/cromag_crossings.toml cm --corner ff_hot_low \
	  --at sensor_offset=1.08e-6 --at code_n=112 --at bias_scale=1.2 > build/crossings/cm_trimmed.ff_hot_low.log 2>&1
	grep -E "^cm " build/crossings/cm_trimmed.ff_hot_low.log > $@.tmp \
	  && sed 's/^cm /cm_trimmed /' $@.tmp > $@ || echo "cm_trimmed ff_hot_low: no result" > $@
	rm -f $@.tmp

build/crossings/%.txt: all
	@mkdir -p $(@D)
	: > $@.tmp
	for corner in $(CROSSINGS); do \
	  signoff sim -j 1 crossings/cromag_crossings.toml $* --corner $$corner $(CROSSING_AT_$*) \
	    > build/crossings/$*.$$corner.log 2>&1; \
	  rm -rf build/crossings/$*.$$corner; \
	  cp -r build/signoff/cromag_crossings.sim.$*/spec build/crossings/$*.$$corner; \
	  grep -E "^$* " build/crossings/$*.$$corner.log >> $@.tmp \
	    || echo "$* $$corner: no result" >> $@.tmp; \
	done
	mv $@.tmp $@

# Datasheet plots, outside CI (make -j2 plots). Each run folder gets a
# record.txt with its command and commit, which the plot scripts print and put
# under each figure; build/plots/FIGURE.txt keeps what each script printed,
# and doc/plots/sources.txt all of them.
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_FIGURES := transimpedance noise search transfer coverage
PLOT_RUNS := build/plots/runs
PLOT_CONFIG_transfer := doc/plots/records.toml

# a commit with tracked or new files changed, other than the plots themselves, is marked so
PLOT_COMMIT = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- . ':(exclude)doc/*.png' ':(exclude)doc/plots/sources.txt')" || echo ' with uncommitted changes')

plots: $(PLOT_FIGURES:%=build/plots/%.txt)
	cat $^ > doc/plots/sources.txt
	cat doc/plots/sources.txt

# RUN is BENCH.CORNER; the mismatch samples are left out
$(PLOT_RUNS)/%/record.txt: all
	commit="$(PLOT_COMMIT)"; \
	  command="signoff sim -j 1 $(or $(PLOT_CONFIG_$(basename $*)),$(CONFIG)) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --samples 0 --out $(@D)"; \
	  $$command && printf 'command: %s\ncommit: %s\n' "$$command" "$$commit" > $@

# The model's records, from its own targets
build/model/record.txt: all
	commit="$(PLOT_COMMIT)"; \
	  $(MAKE) coverage sweep && printf 'command: %s\ncommit: %s\n' "make coverage sweep" "$$commit" > $@

build/plots/transimpedance.txt: $(PLOT_CORNERS:%=$(PLOT_RUNS)/ac.%/record.txt)
	python3 doc/plots/transimpedance.py --out doc/transimpedance.png $(foreach corner,$(PLOT_CORNERS),$(PLOT_RUNS)/ac.$(corner)/spec/ac/$(corner)/ac.txt) > $@

build/plots/noise.txt: $(PLOT_CORNERS:%=$(PLOT_RUNS)/noise.%/record.txt)
	python3 doc/plots/noise.py --out doc/noise.png $(foreach corner,$(PLOT_CORNERS),$(PLOT_RUNS)/noise.$(corner)/spec/noise/$(corner)/noise.txt) > $@

build/plots/search.txt: $(PLOT_RUNS)/channel.tt/record.txt
	python3 doc/plots/search.py --out doc/search.png $(PLOT_RUNS)/channel.tt/spec/channel/tt/channel.txt > $@

build/plots/transfer.txt: $(PLOT_RUNS)/transfer.tt/record.txt build/model/record.txt
	python3 doc/plots/transfer.py --out doc/transfer.png --model build/model/sweep_tt.csv \
	  $(PLOT_RUNS)/transfer.tt/spec/transfer/tt/transfer.txt > $@

build/plots/coverage.txt: build/model/record.txt
	python3 doc/plots/coverage.py --out doc/coverage.png $(PLOT_CORNERS:%=build/model/coverage_%.csv) > $@

# Records from the model, outside CI, into build/model (results in doc/model.md).
# Each runs the model bench at its corner first, with the seeded mismatch
# instances that only these records ask for. signoff sim exits non-zero when a
# row is missed at a corner that the row does not name, so its status is not
# taken; a bench that fails writes no params.json, and the copy then fails.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_INSTANCES := 200
MODEL_DIES := 10000
MODEL_DRIFT_TEMPS := 0 27 70

coverage: $(MODEL_CORNERS:%=build/model/coverage_%.csv)
sweep: $(MODEL_CORNERS:%=build/model/sweep_%.csv)
model-drift: build/model/drift_tt.json

.PRECIOUS: build/model/params_%.json
build/model/params_%.json: all FORCE
	@mkdir -p $(@D)
	rm -f $@
	-signoff sim -j 1 --out build/model/runs/$* $(CONFIG) model --corner $* \
	  --at mismatch_instances=$(MODEL_INSTANCES) > build/model/bench_$*.log 2>&1
	cp build/model/runs/$*/spec/model/$*_mismatch_instances_$(MODEL_INSTANCES).0/params.json $@

build/model/coverage_%.csv: build/model/params_%.json
	python3 model/records.py coverage $< $@ --dies $(MODEL_DIES) --seed 1 > build/model/coverage_$*.txt

build/model/sweep_%.csv: build/model/params_%.json
	python3 model/records.py sweep $< $@ > build/model/sweep_$*.txt

build/model/drift_tt.json: all FORCE
	@mkdir -p $(@D)
	rm -f build/model/params_tt_temp_*.json
	-signoff sim -j 1 --out build/model/runs/drift $(CONFIG) model --corner tt \
	  --at temp=$(subst $(eval) ,$(comma),$(MODEL_DRIFT_TEMPS)) --at mismatch_instances=$(MODEL_INSTANCES) \
	  > build/model/bench_drift.log 2>&1
	for temp in $(MODEL_DRIFT_TEMPS); do \
	  cp build/model/runs/drift/spec/model/tt_mismatch_instances_$(MODEL_INSTANCES).0_temp_$$temp.0/params.json \
	    build/model/params_tt_temp_$$temp.json || exit 1; \
	done
	python3 model/records.py drift build/model/params_tt_temp_27.json build/model/params_tt_temp_0.json \
	  build/model/params_tt_temp_70.json --out $@ --dies $(MODEL_DIES) --seed 1 > build/model/drift_tt.txt

# DNL of one trim DAC over 100 mismatch samples at each corner, outside CI
# (build/dac_dnl/summary.txt); the dac_dnl row runs 10 of them in CI.
DAC_DNL_CORNERS := tt ss_cold ff_hot
DAC_DNL_SAMPLES := 100
dac-dnl: $(DAC_DNL_CORNERS:%=build/dac_dnl/%.txt)
	cat $^ > build/dac_dnl/summary.txt
	cat build/dac_dnl/summary.txt

build/dac_dnl/%.txt: all FORCE
	@mkdir -p $(@D)
	-signoff sim -j 2 --out build/dac_dnl/$* $(CONFIG) dac --corner $* --samples $(DAC_DNL_SAMPLES) \
	  > build/dac_dnl/$*.log 2>&1
	echo "corner = $*" > $@.tmp
	python3 benches/dacmeas.py --spread build/dac_dnl/$*/spec/dac/$*_sample_*/dac.txt >> $@.tmp
	mv $@.tmp $@

# The comparator's offset over 100 mismatch samples at each corner, outside CI
# (make comp-offset), into build/comp/offset.txt. Every corner runs even when
# one misses a row or a sample fails, and the target then fails after the
# summary of the samples that gave figures is written.
COMP_CORNERS := tt ss_cold ff_hot
COMP_SAMPLES := 100

comp-offset: build/comp/offset.txt
build/comp/offset.txt: all FORCE
	@mkdir -p $(@D)
	rm -f $@
	status=0; \
	for corner in $(COMP_CORNERS); do \
	  signoff sim -j 2 --out build/comp/runs/$$corner $(CONFIG) comp --corner $$corner --samples $(COMP_SAMPLES) \
	    > build/comp/$$corner.log 2>&1 || status=1; \
	done; \
	python3 benches/compstats.py --samples $(COMP_SAMPLES) \
	  $(foreach corner,$(COMP_CORNERS),$(corner)=build/comp/runs/$(corner)/spec/comp) > $@ || status=1; \
	cat $@; exit $$status

FORCE:

clean:
	rm -rf build
