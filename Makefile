# cromag build: netlists, benches, sign-off and tests

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := cromag_core cromag_bias cromag_load cromag_cmfb cromag_caldac cromag_comp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH ?= channel
CORNER ?= tt
CONFIG := signoff/cromag.toml

.PHONY: all deps netlist rtl nodeset sim signoff test crossings clean

all: deps netlist rtl nodeset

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

# Newton's first guess for every bench: the node voltages at the end of a
# power-up transient at tt, written as .nodeset lines. The comparator's latch
# is left out: a guess half-way between its two states stalls Newton.
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
nodeset: build/nodeset.inc
build/nodeset.inc: benches/powerup.sp benches/channel.inc benches/environment.inc benches/static.inc \
  cells/cromag.spice cells/magfet.spice $(NETLISTS)
	@mkdir -p build/nodeset
	: > $@
	printf '%s\n' '* power-up at tt' \
	  '.lib $(MODELS)/cornerMOSlv.lib mos_tt' '.lib $(MODELS)/cornerRES.lib res_typ' \
	  '.lib $(MODELS)/cornerCAP.lib cap_typ' '.temp 27' '.param vdd=1.2' \
	  $(NETLISTS:%='.include $(CURDIR)/%') > build/nodeset/run.sp
	cat benches/powerup.sp >> build/nodeset/run.sp
	printf '%s\n' 'set ng_nomodcheck' 'osdi $(OSDI)/psp103.osdi' 'osdi $(OSDI)/psp103_nqs.osdi' \
	  'osdi $(OSDI)/r3_cmc.osdi' 'osdi $(OSDI)/mosvar.osdi' \
	  "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > build/nodeset/.spiceinit
	cd build/nodeset && ngspice -b run.sp > run.log 2>&1
	test $$(grep -c '^\.ic ' build/nodeset/nodeset.ic) -gt 100
	sed -e 's/^\.ic /.nodeset /' -e '/xcomp\./d' -e '/v(cmp)/d' build/nodeset/nodeset.ic > $@.tmp
	mv $@.tmp $@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

test: all
	python3 -m pytest -q tests

# Corner crossings, outside CI, one bench a job (make -j4 crossings). Each line
# of build/crossings/summary.txt is one bench at one crossing; a run that fails
# is kept in the summary too.
CROSSINGS := ss_hot ff_cold ff_hot_low sf fs ss_res_bcs ff_res_wcs
CROSSING_BENCHES := cm calrange startup opmargin
crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)
	cat $^ > build/crossings/summary.txt
	cat build/crossings/summary.txt

# cm runs at each sensor bias; each run's folder is kept beside its log
CROSSING_AT_cm := --at bias_scale=0.8,1.0,1.2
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

clean:
	rm -rf build
