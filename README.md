# pohaku-ref

pohaku-ref is a low-noise 1.8 V bandgap reference for SKY130, built only from a small library of layout primitives that we draw with our own Magic Tcl generators. The library holds a common-centroid pnp_05v5 1:8 array with a ring of dummy units, substrate and n-well guard rings, an interdigitated MOS mirror of two or more devices on one centroid, a res_xhigh_po array and a cap_mim_m3_1 capacitor with an optional metal 2 shield. Each primitive is signed off alone, with characterisation rows of its own. A gm/ID flow written in Tcl sizes every transistor of the bandgap from tables of the kit's devices. The bandgap itself follows, and a sub-1 V current-mode reference after it. What is not built or not met yet is listed in `signoff/pending`.

## Setting up and running

On a fresh machine with the tools below, two commands run everything from the project's root:

| Command | What it does |
|---|---|
| `make` | The main job. Builds every layout and netlist from source into `build/`, runs the project's own layout checks and signs off each configuration in `signoff/` |
| `make test` | The project's own tests, then the main job |

`make gmid` builds the gm/ID tables into `build/gmid/` (257 ngspice runs, about half a minute on two cores), and `make test` builds them first, because the sizing tests read them. `make sizes` reruns the sizing on those tables and rewrites `blocks/bandgap/sizes.tcl` and `doc/sizing_tables.rst`, which are committed. It runs ngspice too, five temperature sweeps of the core with the sized mirror that set R2/R1, and prints the R2/R1 choices it weighed with their tempco and array area; a sweep whose deck has not changed since it last ended well is not run again. A test fails when they differ from what the flow writes. The bandgap's primitive cells in `lib/cells.tcl` are derived from those sizes, so `make` redraws them after `make sizes`.

`make bandgap-layout` draws the bandgap's top cell from those cells with `blocks/bandgap/layout.tcl` into `build/cells/bandgap.mag`, beside the cells it places, and writes its GDS to `build/bandgap/bandgap.gds`; `make` does so before sign-off. `doc/img/bandgap_layout.py` draws the committed picture of it, `doc/img/bandgap_layout.png`, with `$PYTHON_EXE` (KLayout's Python module).

The bandgap's schematic `xschem/bandgap.sch` and its symbol are drawn by `xschem/bandgap.tcl` from the device table in `blocks/bandgap/`, one kit instance per device, finger stack or resistor unit. Both are committed, and `make draw` redraws them after the sizes or the topology change. A test fails when they differ from what the script draws. `make schematic` netlists the schematic with xschem in batch mode into `build/xschem/bandgap.spice`, a `.subckt bandgap VDD VSS VREF VCORE`, and every testbench `xschem/tb_NAME.sch` into `build/xschem/tb_NAME.spice`. A testbench places `bandgap.sym` through `xschem/xschemrc`, which adds our folder to the kit's symbol path.

The bandgap's testbenches `xschem/tb_op.sch`, `tb_tempsweep.sch`, `tb_ac.sch`, `tb_noise.sch`, `tb_startup.sch`, `tb_dip.sch`, `tb_coldop.sch` and `tb_coldstart.sch` read their nodeset from `xschem/nodeset.spice` and their shared control lines from `xschem/*.ctl` when they are netlisted, and the loop bench reads the same two files. `signoff/bandgap.toml` runs them on the extracted netlist of the bandgap's layout, with the loop bench `bench/loop.tcl`, the temperature sweep `bench/tempsweep.tcl` and the noise bench `bench/noise.tcl` as signoff commands around the netlists. `doc/schematic.rst` describes the schematic and its benches, and `doc/bandgap.rst` the block for its users. `make crossings` runs the op, loop, noise and start-up benches at the corner crossings of `signoff/crossings.toml`, outside CI. `signoff/crossings_cold.toml` holds the cold starts at the crossing of slow transistors with low resistors and capacitors at -40 C, under mismatch and at 1.62 V, on the extracted netlist, and `make` signs it off with the other configurations. `make cold-study` runs the same cold-start benches at every process corner with either passive corner from -40 to 125 C, with 20 mismatch samples of the cold start at ss with low resistors and capacitors at -40 C, and the held start with 120 mismatch samples at -40 C at each process and passive corner, from `signoff/coldstart_study.toml`, outside CI.

The bandgap's CACE datasheet is `cace/bandgap.yaml`, on the same testbenches. `make venv` installs CACE and the packages it imports, pinned in `cace/requirements.txt`, into a virtual environment in `build/venv`, and `make test` does so first. `make datasheet` runs the whole datasheet outside CI: CACE on the schematic for the supply current, the branch current and the PSRR and for the curves, `signoff run signoff/bandgap.toml` on the extracted netlist for the rows that need our own scripts, the plots in `build/datasheet/plots/`, and the summary `doc/bandgap_datasheet.rst`, which is committed. `JOBS=N` sets how many ngspice runs CACE starts at once, each with one thread. The testbenches read their shared lines through the environment variable `POHAKU_ROOT`, which `xschem/xschemrc` and `cace/run.py` set to the project's root.

`.ci/run` installs the Debian packages it needs, then CACE into the virtual environment, checks that the rest is present and runs `make test`, then prints `signoff/pending`. Each stage prints the time it took.

## Tools

| Tool | Used for |
|---|---|
| sky130A PDK in `$PDK_ROOT` | device models, Magic technology and DRC decks |
| Magic 8.3 | drawing the cells, extraction |
| xschem 3.4 | the bandgap's schematic, symbol and testbenches, and their netlists |
| ngspice | benches and tests |
| Tcl 8.6 with tcltest | generators, tests |
| GNU make, rsync | the build |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows on the extracted netlists |
| Python 3.11 with venv, and CACE 2.13 from PyPI | the bandgap's datasheet and its plots |
| patch | the tests' planted faults |

Only a last line of `SIGNOFF PASS` from `signoff run` means a configuration is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so those rows are still open.

## Layout of the repository

| Path | Contents |
|---|---|
| `lib/` | the Magic Tcl generators, their shared helpers and the list of built cells |
| `lib/bench/` | the primitives' benches, the plain-resistor copy that restores the res_xhigh_po thermal noise in .noise, and the loop-gain bench by double injection |
| `bench/` | the bandgap's bench arithmetic: the box tempco, PSRR, the branch current from R1's replica, the noise integral, the 1 % settling search and the dip's restart check, and the loop, temperature-sweep and noise commands |
| `checks/` | the project's own layout checks |
| `gmid/` | the gm/ID flow: device, noise, mismatch, PNP and core tables, and the sizing |
| `blocks/bandgap/` | the bandgap's role table, the sizes the flow writes from it, the device table and the sizes of the start-up and power-good, the script that turns the sizes into the parameter sets of the bandgap's primitive cells, and the top cell's layout script |
| `xschem/` | the bandgap's schematic and symbol with the script that draws them, the project's xschemrc and the testbenches |
| `cace/` | the CACE datasheet, its pinned packages, the corner headers' generator, the script that runs CACE and judges its figures, the plots and the summary |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | own tests, their inputs in `tests/cases/` and the list of known misses |
| `doc/` | design notes and the design review table |

`make lock` copies the locked specification from the shared folder for developers. The copies in `signoff/` must stay equal to it.
