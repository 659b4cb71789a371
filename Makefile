# pohaku-ref: layouts, netlists, own checks and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE = sh .ci/stage
CONFIGS = signoff/primitives.toml signoff/bandgap.toml signoff/crossings_cold.toml
GENERATORS = $(wildcard lib/*.tcl)
BANDGAP_CELLS = blocks/bandgap/cells.tcl blocks/bandgap/sizes.tcl blocks/bandgap/support.tcl
ROLES = blocks/bandgap/roles.tcl

# xschem in batch mode, without X or a home folder. No run listens on the
# kit's bespice port, so that parallel runs do not collide on it.
XSCHEM = xschem -n -s -q -x -r --rcfile xschem/xschemrc -o build/xschem
XSCHEM_BATCH = set bespice_listen_port {}
TESTBENCH_DIR = xschem
TESTBENCHES = $(patsubst $(TESTBENCH_DIR)/%.sch,build/xschem/%.spice,$(wildcard $(TESTBENCH_DIR)/tb_*.sch))

.PHONY: all layout bandgap-layout netlist gmid sizes schematic draw rings signoff crossings cold-study venv datasheet test lock clean

all: signoff

# one Magic run draws every cell and writes its netlist from the parameters
layout netlist: build/cells/built

build/cells/built: $(GENERATORS) $(BANDGAP_CELLS)
	$(STAGE) layout $(MAGIC) lib/build.tcl
	touch $@

# the bandgap's top cell from the primitive cells, beside them in build/cells
bandgap-layout: build/cells/bandgap.mag

build/cells/bandgap.mag: build/cells/built blocks/bandgap/layout.tcl blocks/bandgap/topology.tcl
	$(STAGE) bandgap-layout $(MAGIC) blocks/bandgap/layout.tcl

# device, PNP and core tables of the gm/ID flow, spread over the cores
gmid: build/gmid/built

build/gmid/built: $(wildcard gmid/*.tcl) $(ROLES)
	$(STAGE) gmid tclsh gmid/tables.tcl $(ROLES) build/gmid
	touch $@

# sizes of the bandgap's devices, committed with their tables in doc/
sizes: build/gmid/built
	$(STAGE) sizes tclsh gmid/size.tcl $(ROLES) build/gmid blocks/bandgap/sizes.tcl doc/sizing_tables.rst

# the bandgap as a subcircuit, and every testbench, from their schematics
schematic: build/xschem/bandgap.spice $(TESTBENCHES)

build/xschem/bandgap.spice: xschem/bandgap.sch xschem/bandgap.sym xschem/xschemrc
	mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_BATCH); set top_is_subckt 1' -N $(@F) $< || { rm -f $@; exit 1; }

# the testbenches read their nodeset and control lines from xschem/
build/xschem/tb_%.spice: $(TESTBENCH_DIR)/tb_%.sch xschem/bandgap.sch xschem/bandgap.sym xschem/xschemrc xschem/nodeset.spice $(wildcard xschem/*.ctl)
	mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_BATCH)' -N $(@F) $< || { rm -f $@; exit 1; }

# redraws the committed schematic and symbol from blocks/bandgap
draw:
	tclsh xschem/bandgap.tcl

# stands in for signoff's lvs on the ring cells, which hold no device
rings: build/cells/built
	$(STAGE) rings $(MAGIC) checks/ring_lvs_run.tcl

signoff: build/cells/built build/cells/bandgap.mag rings schematic
	for config in $(CONFIGS); do \
	    $(STAGE) signoff:$$config signoff run $$config || exit 1; \
	done

# the op, loop, noise and start-up benches at the corner crossings, on the schematic and outside CI
crossings: schematic
	$(STAGE) crossings sh -c 'status=0; for bench in op loop noise startup; do \
	    signoff sim signoff/crossings.toml $$bench --schematic || status=1; done; exit $$status'

# cold starts at every corner, passive corner and temperature, on the extracted netlist and outside CI
cold-study: build/cells/built build/cells/bandgap.mag schematic
	$(STAGE) cold-study sh -c 'status=0; for bench in coldstart coldop; do \
	    signoff sim signoff/coldstart_study.toml $$bench || status=1; done; exit $$status'

# CACE and its packages, pinned, in a virtual environment of our own
VENV = build/venv
venv: $(VENV)/installed

$(VENV)/installed: cace/requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(STAGE) venv $(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -r cace/requirements.txt
	touch $@

# the specification's corners as model headers for the CACE testbenches
build/cace/corners/built: cace/corners.tcl signoff/bandgap.limits.toml signoff/bandgap.toml
	tclsh cace/corners.tcl signoff/bandgap.limits.toml signoff/bandgap.toml $(@D)
	touch $@

# The whole datasheet on the schematic, outside CI: CACE for the rows that
# its testbenches print, signoff for the rest, the plots, and the summary
# in doc/, which is committed
JOBS ?= 2
datasheet: schematic $(VENV)/installed build/cace/corners/built
	rm -rf build/datasheet
	$(STAGE) datasheet:cace $(VENV)/bin/python cace/run.py cace/bandgap.yaml build/datasheet/cace --jobs $(JOBS)
	$(STAGE) datasheet:signoff signoff run signoff/bandgap.toml
	$(VENV)/bin/python cace/plots.py build/signoff/bandgap/spec build/datasheet/plots
	cp build/datasheet/cace/runs/RUN_*/parameters/*/*.png build/datasheet/plots/
	$(VENV)/bin/python cace/summary.py signoff/bandgap.limits.toml signoff/bandgap.toml \
	    build/signoff/bandgap/spec/values.csv build/datasheet/cace/figures.tsv doc/bandgap_datasheet.rst \
	    --command "make datasheet JOBS=$(JOBS)" --date "$$(date -u '+%Y-%m-%d %H:%M UTC')"

test: build/cells/built build/gmid/built $(VENV)/installed build/cace/corners/built
	$(STAGE) tests tclsh tests/run.tcl
	$(MAKE) all

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
