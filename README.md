# albsizer diffamp

albsizer sizes fully differential OTAs with continuous-time common-mode feedback on the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) at 3.3 V. It characterises the devices with batch ngspice sweeps, sizes a circuit from gm/ID tables in Python, writes the netlists through Hdl21 and lays the block out in Magic. The first block is a folded-cascode OTA with an offset-trim current DAC for the front end of a capacitive MEMS sensor.

Only a signoff run whose last line is `SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is not a sign-off.

## Set-up

Run the main job on the default specification (specs/fc_ota.toml):

    make

Pass the tests:

    make test

Both create the two Python environments on first use (`make venv`). `make` builds the device tables of the specification's corners (10 of the 30, which is all that the sizer reads), sizes the OTA, writes the netlists and the layout, runs the layout rule and holds the sizer's predictions against the benches at tt. `make tables` builds the full set of 30 tables with their charts, for the temperature studies and doc/device_tables.md.

The tests share that build. They take the tables from build/tables and the sized design from build/fc_ota, and make them with `make spec-tables` and `make size` if they are missing. `make test` runs them side by side on every core that the process may use (pytest-xdist, `TEST_WORKERS=N` to choose), and every ngspice run keeps to one thread.

CI runs `.ci/run`, which checks the tools, runs `make`, runs `make test`, then `signoff run signoff/fc_ota.toml` and prints signoff/pending, with the time at the end of each stage. `make benchmark` times the steps from an empty build folder.

## Tools

| Tool | Used for |
|---|---|
| ngspice | device sweeps and benches |
| Magic | layout, extraction and DRC |
| Netgen | LVS |
| KLayout (Python module, found through `PYTHON_EXE`) | DRC deck and our layout rule |
| signoff | the project's sign-off: DRC, LVS, extraction and every row of the specification |
| Python 3.11 | the albsizer package in .venv (numpy, scipy, jinja2, matplotlib, pygmid, pytest, pytest-xdist) |
| pygmid | reads the device tables and interpolates on their grid; version 1.2.12 serves on Python 3.11 with NumPy 2 |
| Hdl21 | schematic generators in .venv-hdl21 (hdl21 and sky130-hdl21) |

`PDK_ROOT` must name the folder that holds sky130A. Every package named in the plan is served from PyPI for Python 3.11, so none is replaced. Hdl21 has its own environment because it pins older pydantic and vlsir versions.

## Flow

| Step | Command | Output |
|---|---|---|
| Device tables | `make spec-tables` (`albsizer tables --spec`), part of `make`; `make tables` (`albsizer tables --plot`) | build/tables/DEVICE-CORNER-TEMP.pkl for both devices at the specification's 5 corners, or with `make tables` at 5 process corners and 3 temperatures with charts in build/tables/plots/ |
| Sizing | `make size` (`albsizer size`) | build/fc_ota/sizes.toml and build/fc_ota/design.json from the tables, for the target specs/fc_ota.toml, with the predicted figure of every row at every corner (doc/sizer.md), and the target's signoff files target_fc_ota.toml and target_fc_ota.limits.toml beside them |
| Netlists | `make netlist` (`albsizer netlist`) | build/fc_ota/CELL.spice from the Hdl21 generators in hdl/, checked device by device against the Jinja2 templates in templates/ (build/fc_ota/jinja/) |
| Layout | `make layout` | build/fc_ota/gds/CELL.gds from the Magic Tcl in layout/, drawn in build/fc_ota/layout/CELL/ |
| Layout rule | `make rules` | build/fc_ota/rules/CELL.txt from the KLayout rule in layout/rules/ (layout/rules/README.md gives its settings) |
| Footprints | `albsizer footprints` | the sizer's device boxes against the kit generator's, and its estimate of each drawn cell against the cell's box |
| Sign-off | `make signoff` | build/signoff/fc_ota/report.json: DRC, LVS and extraction of the five cells, and the benches of benches/ (op, ac, noise, cm_sweep, loop_dm, loop_cm, swing, startup, trim) on the extracted netlists |
| Schematic figure | `make schematic` (`albsizer schematic`) | doc/fc_ota_schematic.svg, drawn from build/fc_ota/fc_ota_core.spice |
| Cross-checks | `make size-check`, `make gbw-check`, `make loop-check`, `make op-point` | the sizer's predictions at tt against the benches (part of `make`); the ac bench's GBW at tt against gm1 over the output capacitance; the loop probes at tt against the open-loop response times the feedback factor and a hand calculation of the common-mode loop gain; the operating point at tt as tables |
| Review runs | `make cm-sweep`, `albsizer review [--corner NAME]`, `albsizer review --sidewall` | the second review's cases on the schematic; gbw with the sense lines' sidewall capacitance added, beside the sizer's figures (doc/design_review.rst) |
| Offset check | `albsizer offset-check [--samples N]` | the sizer's offset sigma against the spread of vos_mv over signoff's mismatch samples of the op bench at tt (100 by default) |
| Trim study | `albsizer trim [--samples N] [--corner NAME]` | the calibration search of benches/trim.sp over signoff's mismatch samples (40 at tt by default): build/trim/offsets.csv, histograms of the code and of the offset before and after, and the untrimmed sigma against the sizer's |
| Swap replay | `albsizer replay build/trim/offsets.csv --lsb-mv X [--swap J K]` | the search replayed on an ideal DAC with two bit weights swapped, the pair that fails most samples or the given one, for the dac_swapped fault |
| Figures by corner | `albsizer figures --source TEXT` | a table of a signoff run's spec/values.csv, one column a corner |

`make netlist` stops unless the Hdl21 and Jinja2 netlists agree on every port, device, model and net, and on w, l, nf and m (w, l and m of resistors and capacitors). If Hdl21 fails to install or run, `albsizer netlist --backend jinja` writes the Jinja2 netlists alone.

The sizes of every device group come from build/fc_ota/sizes.toml, which the sizer writes; the earlier hand sizes are a test input (tests/cases/sizes/fc_ota_hand.toml). Paths inside a target are relative to the project's root.

The benches take the load on each output (cload), the reference current (iref), the input common mode (vcmi), VOCM (vocm) and the bound of the servo's input (vin_max) as .params, whose defaults in the decks are the values of the default target. A corner's `params` in a limits file override them, because signoff places its own .param lines after the deck's, and our own bench runs place them the same way.

### Another target

A target other than the default is sized into a folder of its own. For the second target of the tests (3 pF loads, 20 uA reference, VCMI of 1.0 V, its own rows):

    .venv/bin/albsizer size tests/cases/sizer/second_target.toml --out build/second
    .venv/bin/albsizer netlist --sizes build/second/sizes.toml --out build/second
    make layout rules DESIGN=build/second
    .venv/bin/albsizer size-check tests/cases/sizer/second_target.toml --sizes build/second/sizes.toml --netlist build/second/fc_ota.spice
    signoff sim build/second/target_second_target.toml ac --schematic
    signoff run build/second/target_second_target.toml

Beside sizes.toml, design.tcl (the sizes for the layout scripts) and design.json, `albsizer size` writes a limits file and a signoff configuration named after the target's file (target_second_target.limits.toml and target_second_target.toml here, target_fc_ota.* for the default target). The limits file holds the target's corners and rows. The configuration holds the five cells with their schematics in the same folder and their layouts in its gds folder, and the benches and our own rows (cm_tracking, pm_common_mode_swing, startup) of signoff/fc_ota.toml. Every corner carries the target's bench values in `params`, and vin_max is 2.4 times the largest DAC full scale at the input that the sizer predicts for the design (an offset the DAC can trim and the shift of a full-scale code, with 20 % margin).

signoff names a configuration's runs (build/signoff/target_second_target) and its rows in signoff/pending after its file, so the written one never touches the sign-off's folder and the default design's open items don't cover it. Its `signoff run` judges DRC, LVS and the target's own rows on the extracted layout of its own sizes. Our run of the commands above on the tree of commit 7699da0, before the swing and start-up benches were made cheaper, ended in

    SIGNOFF PASS target_second_target: 4 passed; not applicable: lock, lef, rebuilt, goals, faults

with the worst figures 63.14 dB, 7.70 MHz, 85.1 deg, 69.1 deg, 25.72 nV/rtHz, 184.6 uA and 0.209 mV (doc/fc_ota_core.md). The configuration holds no faults, and only the default target, through signoff/fc_ota.toml, is signed off.

## Specification and open items

The specification is signoff/fc_ota.limits.toml, a copy of the shared lock that `make lock` refreshes. signoff/pending narrows the locked list of open items to one row for each failing item, and CI prints it. Items that signoff does not judge while they are absent (cells, benches, stretch rows and faults not built yet) are listed in the same file as comments, because signoff refuses a row under which nothing fails.

## Layout

| Cell | Contents |
|---|---|
| fc_ota_pair | PMOS input pair as a cross-coupled quad (A B over B A) with a dummy unit at each end of both rows, in its own n-well tied to TAIL through an n+ tap ring, inside a p+ substrate ring on VSS (doc/fc_ota_pair.md) |
| fc_ota_sense | both sense lines as interleaved xhigh_po segments at 0.56 um pitch with a dummy at each end in a p+ ring on VSS, and the two MIM capacitors with their bottom plates on the outputs (doc/fc_ota_sense.md) |
| fc_ota_dac | the trim DAC's units in one common-centroid array with a ring of dummies, its switches and bias line in an n-well on VDD inside its n+ ring, and its nfets in a p+ ring on VSS (doc/fc_ota_dac.md) |
| fc_ota_core | rows of single units stacked as the current flows (PMOS tail, bias, sources and cascodes at the top, the pair, sense network and error pair in the middle, NMOS cascodes, sinks and bias at the bottom, the DAC below), each row written from its unit count in design.tcl and each group in its ring, the subcells placed by their drawn boxes, FOLDN/FOLDP and OUTP/OUTN on mirrored trunks (doc/fc_ota_core.md) |
| fc_ota | the core with a metal 4 strap from CMFB_OUT to CMFB_IN around its outside, every other port at the edge (doc/fc_ota_core.md) |

Every layout is drawn from the sizes, as the netlists are, so a sized target of its own or a planted fault reaches the extracted netlist. `make layout DESIGN=FOLDER` draws the design.tcl of FOLDER into FOLDER/gds and FOLDER/layout, and `make rules DESIGN=FOLDER` checks it; the default design is build/fc_ota. The trim DAC's unit count of each bit is written once, as `units` in the sizes file, and both netlist writers and the DAC's layout read it.

See doc/ for the design (doc/device_tables.md for the tables) and doc/design_review.rst for the findings of the design review.
