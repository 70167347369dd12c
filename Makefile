# WigWag-Phaser build: netlists, benches and layouts from source, then sign-off

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONVEYORS := cccii1 cccii2
SIZES := design/sizes.tcl

# Many xschem runs started in one second can exit 1 unless undo stays in memory.
XSCHEM := xschem -q -x -n -s -r --rcfile $(XSCHEMRC)
XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :[pwd]/xschem; source wigwag/sizes.tcl

# GDS is written from the saved cells by a second Magic: writing it in the
# session that drew the allpass core crashed Magic for some size sets.
GDS := magic -dnull -noconsole -rcfile $(MAGICRC) layout/gds.tcl

NETLISTS := $(CONVEYORS:%=build/netlist/%.spice) build/netlist/allpass.spice
LAYOUTS := $(CONVEYORS:%=build/layout/%.gds) build/layout/allpass.gds
BENCHES := build/benches/tb_cccii.spice build/benches/tb_loop.spice \
    build/benches/tb_ac.spice build/benches/tb_thd.spice build/benches/tb_step.spice \
    build/benches/tb_mc.spice build/benches/tb_recover.spice build/benches/tb_powerup.spice

.PHONY: all views netlists layouts benches signoff test study characterise datasheet clean

all: views
	signoff run signoff/phaser.toml

views: netlists benches layouts

netlists: $(NETLISTS)
benches: $(BENCHES)
layouts: $(LAYOUTS)

$(HOME)/.xschem:
	mkdir -p $@

# One drawing, two size sets; the subcircuit takes the size set's name.
build/netlist/%.spice: xschem/cccii.sch $(SIZES) wigwag/sizes.tcl | $(HOME)/.xschem
	mkdir -p build/netlist/$*
	$(XSCHEM) --tcl '$(XSCHEM_TCL); wigwag::sizes::use $(SIZES) $*; set lvs_netlist 1' \
	    -o build/netlist/$* --netlist_filename cccii.spice $< > build/netlist/$*/xschem.log 2>&1
	sed -e 's/^\.subckt cccii /.subckt $* /' -e 's/^\.ends$$/.ends $*/' build/netlist/$*/cccii.spice > $@
	grep -q '^\.subckt $* ' $@

# The allpass core instantiates both conveyor cells by name; signoff takes
# their subcircuits from their own netlists.
build/netlist/allpass.spice: xschem/allpass.sch xschem/conveyor.sym xschem/conveyor_zp.sym $(SIZES) wigwag/sizes.tcl | $(HOME)/.xschem
	mkdir -p build/netlist/allpass
	$(XSCHEM) --tcl '$(XSCHEM_TCL); wigwag::sizes::use $(SIZES) cccii1; set lvs_netlist 1' \
	    -o build/netlist/allpass --netlist_filename allpass.spice $< > build/netlist/allpass/xschem.log 2>&1
	cp build/netlist/allpass/allpass.spice $@
	grep -q '^\.subckt allpass ' $@

build/benches/%.spice: xschem/%.sch xschem/conveyor.sym xschem/conveyor_zp.sym xschem/allpass.sym $(SIZES) wigwag/sizes.tcl | $(HOME)/.xschem
	mkdir -p build/benches
	$(XSCHEM) --tcl '$(XSCHEM_TCL); wigwag::sizes::use $(SIZES) cccii2' \
	    -o build/benches --netlist_filename $*.spice $< > build/benches/$*.log 2>&1
	test -s $@

GENERATOR := $(addprefix layout/,generator.tcl netlist.tcl devices.tcl router.tcl drawing.tcl build.tcl gds.tcl)

build/layout/%.gds: build/netlist/%.spice $(GENERATOR) layout/%.place.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* $< layout/$*.place.tcl > build/layout/$*.magic.log 2>&1 \
	    || { tail -20 build/layout/$*.magic.log; exit 1; }
	$(GDS) $* >> build/layout/$*.magic.log 2>&1 || { tail -20 build/layout/$*.magic.log; exit 1; }
	test -s $@

# The allpass core is drawn flat, so the generator reads the conveyor
# netlists as well.
build/layout/allpass.gds: build/netlist/allpass.spice $(CONVEYORS:%=build/netlist/%.spice) $(GENERATOR) layout/allpass.place.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl allpass $< layout/allpass.place.tcl $(CONVEYORS:%=build/netlist/%.spice) \
	    > build/layout/allpass.magic.log 2>&1 || { tail -20 build/layout/allpass.magic.log; exit 1; }
	$(GDS) allpass >> build/layout/allpass.magic.log 2>&1 || { tail -20 build/layout/allpass.magic.log; exit 1; }
	test -s $@

signoff: views
	signoff run signoff/phaser.toml

test:
	tclsh tests/all.tcl

study:
	tclsh study/conveyor/run.tcl
	tclsh study/conveyor/ideal.tcl
	tclsh study/conveyor/wells.tcl
	tclsh study/conveyor/report.tcl

clean:
	rm -rf build

characterise: views
	tclsh characterise/conveyor.tcl

# The datasheet, the Results table of doc/allpass.md and signoff/pending from the last sign-off run
datasheet:
	tclsh doc/datasheet.tcl
