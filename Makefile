# pohaku-ref: layouts, netlists, own checks and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE = sh .ci/stage
CONFIGS = signoff/primitives.toml
GENERATORS = $(wildcard lib/*.tcl)
BANDGAP_CELLS = blocks/bandgap/cells.tcl blocks/bandgap/sizes.tcl
ROLES = blocks/bandgap/roles.tcl

.PHONY: all layout netlist gmid sizes rings signoff test lock clean

all: signoff

# one Magic run draws every cell and writes its netlist from the parameters
layout netlist: build/cells/built

build/cells/built: $(GENERATORS) $(BANDGAP_CELLS)
	$(STAGE) layout $(MAGIC) lib/build.tcl
	touch $@

# device, PNP and core tables of the gm/ID flow, spread over the cores
gmid: build/gmid/built

build/gmid/built: $(wildcard gmid/*.tcl) $(ROLES)
	$(STAGE) gmid tclsh gmid/tables.tcl $(ROLES) build/gmid
	touch $@

# sizes of the bandgap's devices, committed with their tables in doc/
sizes: build/gmid/built
	$(STAGE) sizes tclsh gmid/size.tcl $(ROLES) build/gmid blocks/bandgap/sizes.tcl doc/sizing_tables.rst

# stands in for signoff's lvs on the ring cells, which hold no device
rings: build/cells/built
	$(STAGE) rings $(MAGIC) checks/ring_lvs_run.tcl

signoff: build/cells/built rings
	for config in $(CONFIGS); do \
	    $(STAGE) signoff:$$config signoff run $$config || exit 1; \
	done

test: build/cells/built build/gmid/built
	$(STAGE) tests tclsh tests/run.tcl
	$(MAKE) all

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
