ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold sky130A)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV = build/venv
PYTHON = $(VENV)/bin/python
STAGE = /usr/bin/time -f "stage $(1): wall %e s, cpu %U s user %S s system, peak %M kB"

.PHONY: all build check requirements test signoff run-tests run-signoff run-devices pending misses values char arrays-all reader run-reader ring-check bank-check tiles area run-area loop-doc loop-spice spreads mc crossings switch-ron clean

all: build

# The values are written whole or not at all, so that a table which refuses
# its values leaves the last good file and no empty one.
VALUES = tclsh design/export.tcl > build/design/dsm.values.new && mv build/design/dsm.values.new build/design/dsm.values \
	|| { rm -f build/design/dsm.values.new; exit 1; }

build:
	@mkdir -p build/design
	$(VALUES)
	$(call STAGE,build) sh -c '$(MAGIC) tcl/build.tcl < /dev/null > build/build.log 2>&1; code=$$?; grep "^build:" build/build.log; exit $$code'

requirements: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: requirements build
	$(MAKE) --no-print-directory run-tests

signoff: requirements build
	$(MAKE) --no-print-directory run-signoff

# STAGES ON A FINISHED BUILD
run-tests:
	$(call STAGE,tests) env PYTHON=$(PYTHON) MAGIC="$(MAGIC)" bash tests/run.sh

run-signoff:
	$(call STAGE,signoff arrays) signoff run signoff/arrays.toml
	$(call STAGE,signoff trim) signoff run signoff/trim.toml
	$(call STAGE,signoff dsm) signoff run signoff/dsm.toml

# DEVICES
# Every schematic and every netlist that signoff extracted holds only the
# specification's devices, each MOS at L 0.35 um or more.
run-devices:
	$(call STAGE,devices) $(PYTHON) -m mocra.readers.device_check netlist cells \
		--extracted build/signoff/arrays/netlists --extracted build/signoff/trim/netlists \
		--extracted build/signoff/dsm/netlists

# LAYOUT READER AND AREA REPORT
# The reader holds tiled arrays and banks, so a block such as an OTA is read
# through the arrays that mocra::block tiled for it into build/arrays.
BLOCKS = build/gds/ota1.gds build/gds/ota2.gds
READ_GDS = $(filter-out $(BLOCKS),$(wildcard build/gds/*.gds)) $(wildcard build/arrays/gds/*.gds)

reader: requirements build
	$(MAKE) --no-print-directory run-reader

run-reader:
	$(call STAGE,reader) $(PYTHON) -m mocra.readers.layout_reader $(READ_GDS)

# The guard_ring_edge_deleted fault's command, quiet where the rings are closed.
ring-check:
	@$(PYTHON) -m mocra.readers.layout_reader --check ring --quiet $(READ_GDS)

# The bank_segment_short fault's command, quiet where every part is as the table asks.
bank-check:
	@$(PYTHON) -m mocra.readers.layout_reader --check count --quiet build/gds/trim_*.gds

# Printed against Magic's own generated resistor, not gated.
area: requirements build
	$(MAKE) --no-print-directory run-area

run-area:
	$(call STAGE,area) env MAGIC="$(MAGIC)" $(PYTHON) -m mocra.readers.area_report

pending:
	@echo "signoff/pending, the items not met yet:"
	@cat signoff/pending

misses:
	@cat tests/misses.md

check:
	$(call STAGE,requirements) $(MAKE) --no-print-directory requirements
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory run-signoff
	$(MAKE) --no-print-directory run-devices
	$(MAKE) --no-print-directory run-reader
	$(MAKE) --no-print-directory run-area
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory misses
	$(MAKE) --no-print-directory run-tests

# EXTRACTED LEAF VALUES AT TT
values: requirements build
	signoff extract signoff/arrays.toml res_r1c1 cap_r1c1 --out build/signoff/values_extract
	$(PYTHON) -m mocra.leaf_values

# TILE BENCHES AT TT
tiles: requirements build
	signoff extract signoff/arrays.toml res_string_r8c8 cap_plate_r8c8 --out build/signoff/tiles_extract
	$(PYTHON) -m mocra.benches.tile_bench res_tiles
	$(PYTHON) -m mocra.benches.tile_bench cap_tiles

# TIME CONSTANT SPREADS OVER CORNERS
# It ends with the drawn banks' worst quantisation, matched and over 4000
# banks of segment mismatch.
spreads: requirements
	@mkdir -p build/design
	$(VALUES)
	$(call STAGE,spreads) tclsh design/spreads_gen.tcl
	$(VALUES)
	$(PYTHON) -m mocra.studies.unit_mismatch --banks

# TRIM SWITCH ON-RESISTANCE
# The run behind ron_ohm_um in design/banks.tcl, at tt, 27 C.
switch-ron:
	@mkdir -p build/switch_ron
	cp benches/trim/switch_ron.sp build/switch_ron/
	echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" tt' > build/switch_ron/corner.spice
	cd build/switch_ron && ngspice -b switch_ron.sp > switch_ron.log 2>&1
	@grep '^ron_ohm_um' build/switch_ron/switch_ron.log

# TRIM SEARCH OUTSIDE CI
# SAMPLES mismatch samples of the search at every corner of the mc row, and
# the search at the plan's crossings, each run once with its own log folder.
SAMPLES ?= 300
mc: requirements build
	$(call STAGE,mc) signoff sim signoff/trim.toml search --samples $(SAMPLES) --out build/signoff/mc

crossings: requirements build
	$(call STAGE,crossing ff 85 C 1.08 V) signoff sim signoff/trim.toml search --samples 0 --corner ff --at temp=85 --at vdd=1.08 --out build/signoff/crossing_ff_hot_low
	$(call STAGE,crossing ss -40 C 1.08 V) signoff sim signoff/trim.toml search --samples 0 --corner ss --at temp=-40 --out build/signoff/crossing_ss_cold
	$(call STAGE,crossing ss res cap low) signoff sim signoff/trim_crossings.toml search --samples 0 --corner ss_rc_low --at temp=-40,27,85 --out build/signoff/crossing_ss_rc_low
	$(call STAGE,crossing ff res cap high) signoff sim signoff/trim_crossings.toml search --samples 0 --corner ff_rc_high --at temp=-40,27,85 --out build/signoff/crossing_ff_rc_high

# LOOP STUDIES
loop-doc: requirements build
	$(call STAGE,loop-doc) $(PYTHON) -m mocra.loop_doc docs/loop.md

# The ideal loop in ngspice against the numpy loop, at tt and -4 dBFS.
loop-spice: requirements build
	$(call STAGE,loop-spice) $(PYTHON) -m mocra.loop_spice

# LEAF CHARACTERISATION
# The extraction goes to its own folder, because signoff extract empties the one it writes.
char: requirements build
	signoff extract signoff/arrays.toml npair_r1c1 ppair_r1c1 nmirror_r1c1 pmirror_r1c1 --out build/signoff/char_extract
	$(call STAGE,char) $(PYTHON) -m mocra.studies.leaf_char

# EVERY SIZE OF EVERY LEAF
# Outside CI: 64 sizes of the six tiled leaves and of the parallel resistor,
# and 52 of each long-channel leaf, drawn, extracted and held to the schematic.
arrays-all:
	@mkdir -p build/all
	$(call STAGE,arrays-all build) sh -c 'env MOCRA_ARRAYS=all $(MAGIC) tcl/build.tcl < /dev/null > build/all/build.log 2>&1; code=$$?; grep -c "^build:" build/all/build.log; exit $$code'
	@{ echo 'include = "signoff/arrays.limits.toml"'; echo '[library]'; \
	   printf 'cells = ['; ls build/all/gds | sed 's/\.gds$$//' | awk '{printf "%s\"%s\"", (NR > 1 ? ", " : ""), $$0}'; echo ']'; \
	   echo 'layout = "build/all/gds/{cell}.gds"'; echo 'schematic = "build/all/spice/{cell}.spice"'; } > build/all/arrays_all.toml
	$(call STAGE,arrays-all signoff) signoff run build/all/arrays_all.toml --only drc,lvs,pex
	$(call STAGE,arrays-all reader) $(PYTHON) -m mocra.readers.layout_reader build/all/gds/*.gds

clean:
	rm -rf build spec
