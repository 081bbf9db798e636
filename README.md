# mocra

mocra is a Tcl library for Magic 8.3 on the SKY130 kit (sky130A). It tiles hand-drawn leaf cells into arrays, builds 5-bit switched res_xhigh_po trim banks on them, and assembles a second-order, single-bit, continuous-time delta-sigma modulator at 1.2 V (fs 2 MHz, OSR 64). The trim bank is the point of the library: a small binary-switched poly resistor, tuned by a calibration at the operating temperature, replaces the trim network that RC spread otherwise forces on an active-RC loop.

Python (numpy, scipy, pytest, gdstk) measures and checks. It draws nothing.

## Commands

    make          # builds the CI list of arrays, the four trim banks of one side and the C1 and C2 arrays from source in Magic, into build/
    make check    # installs the Python requirements, builds, runs signoff on arrays, trim and dsm, prints signoff/pending and tests/misses.md, runs the tests

`make check` fails when a build, a sign-off run or a test fails. The tests end with one line, `N passed, N failed`. tests/run.sh empties build/tests first, and every Tcl test file writes into a folder of its own there. A Tcl file that stops before `cleanupTests`, a skipped test and a pytest run that collects nothing each count as a failure. A test that fails on the current design is kept as a strict expected failure and named, with its reason, in tests/misses.md. The runner counts it as a listed miss, and as a failure when the file does not name it or when it passes.

`make check` also runs the device check (mocra/readers/device_check.py) on netlist/, cells/ and every netlist that signoff extracted, which fails on any device but nfet_01v8_lvt and pfet_01v8_lvt of L 0.35 um or more, res_xhigh_po and cap_mim_m3_1, and on any ideal element outside the extracted wiring. It runs the layout reader (`make reader`, mocra/readers/layout_reader.py) on every array and bank it builds and prints the resistor area report (`make area`). `make tiles` extracts the two 8x8 tile arrays with `signoff extract` and runs the two tile benches on them at tt, outside a sign-off run. `make switch-ron` runs benches/trim/switch_ron.sp, the trim switch's on-resistance at L 0.35 um that design/banks.tcl takes. `make spreads` measures the time constants' spread over corners and temperature into design/spreads.tcl and ends with the drawn banks' worst quantisation over every p in the range, with the p where it falls, and over 4000 mismatch samples. `make mc SAMPLES=300` runs the trim search on that many mismatch samples at every corner, and `make crossings` runs it at the plan's crossing corners, both outside CI. `make loop-doc` runs the behavioural loop's studies and its ngspice twin and writes docs/loop.md (mocra/loop_doc.py). `make arrays-all` builds every size from 1x1 to 8x8 of every tiled leaf into build/all and runs drc, lvs and pex on them, outside CI. Two more targets make the figures in docs/primitives.md and docs/leaf_characterisation.md. `make values` extracts the 1x1 resistor and capacitor and measures them at tt. `make char` extracts the transistor leaves' 1x1 arrays and characterises them at every corner, then writes docs/leaf_characterisation.md. Both scripts read build/extracted unless `--netlists DIR` names another folder, and both read every netlist before the first ngspice run, so that a missing or garbled netlist ends in one error line that names the file.

## Tools

| tool | use |
| --- | --- |
| Magic 8.3 | drawing, DRC, extraction (run with the kit's sky130A.magicrc) |
| ngspice 45 | benches and characterisation |
| netgen | LVS, inside signoff |
| KLayout | the kit's DRC deck, inside signoff |
| signoff | the project's sign-off command |
| Python 3.11 | measurements and their tests, with the packages in requirements.txt |

PDK_ROOT must point at the folder that holds sky130A.

## Set-up

    make requirements   # a virtual environment in build/venv with the packages of requirements.txt

Every Python command of the project, the benches and fault commands that signoff runs among them, runs in build/venv, so it must exist before `signoff run` is called by hand. `make check`, `make signoff` and every target that runs a bench make it first. `make clean` removes it with the rest of build/.

## Sign-off

`make signoff` builds and runs the three configurations. By hand, after `make requirements` and `make`, `signoff run signoff/NAME.toml` judges one configuration: DRC in the kit's KLayout deck and in Magic, LVS, extraction, and the benches on the extracted netlists at the tt, ss and ff corners. The last line of its output decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which `make check` prints.

The limits are the locked files signoff/arrays.limits.toml, signoff/trim.limits.toml and signoff/dsm.limits.toml, copied unchanged from the project's lock. signoff/pending holds every row, cell and fault that is not met or not built yet.

## Using the tiler

Inside Magic:

    lappend auto_path tcl
    package require mocra
    mocra::tile nmirror_finger -rows 2 -cols 4 -groups {A 1 B 7}

This writes build/mag/nmirror_r2c4.mag, build/gds/nmirror_r2c4.gds and build/spice/nmirror_r2c4.spice from one placement list and one strap plan, with the units in common-centroid order, each group's nets strapped and labelled once, and the array wrapped in its guard ring (ptap for the resistor, the capacitor and the nfet leaves, ntap for the pfet leaves).

| option | default | accepted |
| --- | --- | --- |
| -rows, -cols | 1 | a plain decimal integer from 1 to 8 |
| -groups | one group A | names with unit counts where they differ, filling the array, for example {A 1 B 7} |
| -order | centroid for two groups or more, else row | centroid, interleave or row |
| -connect | series | res_unit only: series or parallel |
| -ring | the leaf's own | ptap, ntap or none, and only the type that suits the leaf |
| -dummies | 0 | rings of shorted dummy units around the active ones, an integer from 0 to 3, with a guard ring |
| -shield | none | nets routed between grounded shield lines, tied to the ring's net, with a guard ring |
| -name | LEAF_rRcC, without _unit or _finger, with dN for N rings of dummies | a letter followed by letters, digits or _, at most 64 characters, not the name of a leaf or ring piece, and not a bank's name in the same folder |
| -out | build | the folder that receives mag/, gds/, spice/ and place/, not empty |

A refused argument gives an error that names it, before anything is written, and so does an option given twice. Group names that differ only in case are refused, because SPICE reads the ports they name as one net. The views are written into a staging folder and moved in together, so a call that fails leaves none of them behind. Besides the layout and the netlist, each call writes build/place/NAME.place, the placement list that the layout reader holds the GDS to. docs/tiler.md describes the orders, the least centroid residual, the nets and the straps.

## Trim banks

Inside Magic:

    lappend auto_path tcl
    package require mocra
    source design/banks.tcl
    mocra::bank trim_in1 [banks::width trim_in1] [banks::switch_w trim_in1] $banks::switch_l [banks::parts trim_in1]

This writes build/mag/trim_in1.mag, build/gds/trim_in1.gds, build/place/trim_in1.place and the device cells into build/bank_cells. The bank refuses a width that is not one of the kit's res_xhigh_po widths, a switch shorter than 0.35 um, a part of no length and a name that a tiled array holds in the same folder. signoff/trim.toml signs off the four banks and the capacitor arrays of C1 and C2 against netlist/, runs the bank bench at every code, corner and temperature, and runs the trim search (mocra/benches/search_bench.py) on both integrators around the extracted banks and arrays, with an OTA model, at every corner and temperature and over 40 mismatch samples a corner. docs/trim_bank.md and docs/trim_search.md give the designs and the figures.

The two OTAs are built by mocra::block from the arrays of design/ota.tcl, whose schematics design/schematics.tcl writes into netlist/. signoff/dsm.toml signs them off and runs the ota bench (mocra/benches/ota_bench.py) on both at every corner and temperature: DC gain, the integrator's loop gain by injection at the gate, OTA1's input noise, both linear output ranges, the current and OTA2's input common mode at three codes of R2. docs/ota.md gives the design and the figures.

## Blocks

Inside Magic:

    lappend auto_path tcl
    package require mocra
    mocra::block ota -rows {{load} {pair tail}} -ports {INP INN OUT BIAS VDD VSS} -out build/ota -arrays {
        pair {leaf ppair_unit rows 2 cols 2 groups {A 2 B 2} dummies 1
              nets {DA X GA INP DB OUT GB INN S TAIL NW TAIL}}
        load {leaf nmirror_finger rows 1 cols 2 groups {A 1 B 1}
              nets {A_D X A_G X B_D OUT B_G X S VSS VSS VSS}}
        tail {leaf pmirror_finger rows 1 cols 2 groups {A 1 B 1}
              nets {A_D TAIL A_G BIAS B_D BIAS B_G BIAS S VDD NW VDD}}
    }

This tiles each array as ota_pair, ota_load and ota_tail into build/ota/arrays/, and writes build/ota/mag/ota.mag, build/ota/gds/ota.gds with the arrays and leaves in it, build/ota/spice/ota.spice and build/ota/place/ota.place. The netlist instantiates the arrays' own netlists on the block nets and is meant for checking; the schematic of a block is written apart from its layout.

| option | accepted |
| --- | --- |
| -arrays | instance name and array: leaf (a transistor or cap leaf), rows, cols, groups and dummies as for the tiler, and nets, which gives every port of the array's netlist its block net |
| -rows | rows of instance names, bottom row first, each instance placed once |
| -ports | the block nets that are pins, each used by an array |
| -out | the folder that receives mag/, gds/, spice/, place/ and arrays/, not empty |

The rows are stacked bottom first, and the arrays of a row stand on its floor, left to right and at least 2 um apart. A port that a block net joins to another port, or that is a pin, leaves its array on a straight metal4 line. The transistor arrays never use metal4, and on the cap arrays the line starts from the port's own metal4. The escape is found on the array's flattened layout: from the port's metal it climbs a via stack, after a short leg on that metal where needed, and every shape keeps its layer's spacing to the other nets, including 1.34 um of metal3 from a MIM plate. Between the rows run channels in which a net takes one metal3 track, ordered so that no drop from the row above meets one from the row below, and a net in more than one channel is joined by a metal4 trunk right of the rows. An escape through an array's side turns down a column beside it. Each pin is labelled once on its track, on metal3. Arguments are refused as the tiler refuses them, and a port with no clear way out of its array stops the call. The views are staged and moved in together, so that a block that fails leaves none of them behind.

## Layout

| path | content |
| --- | --- |
| cells/ | leaf cells drawn by hand, NAME.mag with NAME.spice |
| design/ | the modulator's design table dsm.tcl, the banks' table banks.tcl, the OTAs' table ota.tcl, the generated spreads.tcl with its generator, schematics.tcl, which writes netlist/, and export.tcl, which `make` runs to write build/design/dsm.values |
| netlist/ | block schematics at device level, written by design/schematics.tcl from the design tables |
| tcl/ | the mocra package (mocra.tcl loads leaves, place, ring, straps, netlist, layout, tiler, bank and block) and the build script |
| mocra/ | the shared Python pieces: the ngspice helpers (spice.py), the one reader of build/design/dsm.values (design_values.py), the leaf values and their model-card hand values (leaf_values.py), the SNDR measurement (spectrum.py), the behavioural loop (loop.py), its ngspice twin (loop_spice.py) and the writer of docs/loop.md (loop_doc.py) |
| mocra/benches/ | the drivers that signoff runs: bank_bench.py, search_bench.py, tile_bench.py and ota_bench.py |
| mocra/readers/ | the layout reader (layout_reader.py, on the GDS and connectivity of layout.py and the placement of placement.py, with a module for each check: ring_check.py, order_check.py with trace.py, count_check.py, and bank_reader.py for the banks), the device check of netlists (device_check.py) and the area report (area_report.py) |
| mocra/studies/ | the bank arrangement study (arrangement.py), the unit and bank mismatch study (unit_mismatch.py) and the leaf characterisation (leaf_char.py) |
| benches/ | ngspice decks |
| signoff/ | sign-off configurations, the locked limits and pending |
| tests/ | tcltest and pytest files, the runner tests/run.sh, cases/ (own inputs), fixtures/ (copies of emitted netlists), faults/ (deliberate test bugs applied to copies), misses.md |
| docs/ | design notes, the leaf data and the review table |
