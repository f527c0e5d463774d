SHELL := bash
CARGO ?= cargo
GATIL := target/release/gatil
TILES := $(sort $(wildcard tiles/*.tile))
CELLS := $(notdir $(TILES:.tile=))
CONFIGS := tiles transconductor
PYTHON ?= python3.11
VENV := build/venv

.PHONY: all venv views floorplan views-record views-compare conditions crossings-config crossings crossings-rc schematic test cargo-test pytest sizing sizing-crossings sizing-verify lef-read rings ring-lvs resistor-sizes signoff extraction-schematic extraction-c extraction-rc extraction-rc-twotone extraction-rc-samples extraction-rc-all extraction-classes extraction-tables output-capacitance clean

all: venv views conditions crossings-config schematic

venv: $(VENV)/bin/python

$(VENV)/bin/python: analysis/requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --requirement analysis/requirements.txt
	touch $@

$(GATIL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked

# blocks of parts, each merged with its parts' own files into build/gds
BLOCKS := $(notdir $(basename $(shell grep -l '^part ' $(TILES) 2>/dev/null)))

views: $(GATIL) $(TILES)
	$(GATIL) build --out build $(TILES)
	@for block in $(BLOCKS); do $(GATIL) merge --out build $$block || exit 1; done

# the transconductor's description and its ring, written again from the parts' LEF views
PARTS := resistors_load pair_a1 pair_a2 mirror_tail2 mirror_tail1

floorplan: $(GATIL) venv
	$(GATIL) build --out build $(PARTS:%=tiles/%.tile)
	$(VENV)/bin/python -m analysis.floorplan --lef build/lef --tiles tiles

# every description under tiles/ and every case under tests/cases built alone, its views' sha256
# and its refusal message recorded, and compared with that record after a change of the compiler
VIEWS_RECORD := tests/cases/views_record.json
VIEW_DESCRIPTIONS := $(TILES) $(sort $(wildcard tests/cases/*.tile))

views-record: $(GATIL) venv
	$(VENV)/bin/python -m analysis.views record --gatil $(GATIL) --work build/views-record --record $(VIEWS_RECORD) \
		--source "commit $$(git describe --always --abbrev=7 --dirty=+changes)" $(VIEW_DESCRIPTIONS)

views-compare: $(GATIL) venv
	$(VENV)/bin/python -m analysis.views compare --gatil $(GATIL) --work build/views-compare --record $(VIEWS_RECORD) \
		$(VIEW_DESCRIPTIONS)

# the benches' operating conditions, written from the sizing record and committed
conditions: benches/conditions.spice

benches/conditions.spice: design/sizing.toml analysis/conditions.py analysis/record.py analysis/decks.py | venv
	$(VENV)/bin/python -m analysis.conditions

# the crossings study's configuration, written from the sizing record and committed
crossings-config: signoff/crossings.toml

signoff/crossings.toml: design/sizing.toml analysis/crossings.py analysis/record.py | venv
	$(VENV)/bin/python -m analysis.crossings config

# the shortest benches where the passive sets cross the transistor corners, outside CI
CROSSINGS := build/crossings
JOBS ?= 4

crossings: venv conditions crossings-config schematic
	set -o pipefail; signoff sim signoff/crossings.toml dc ac twotone load --schematic -j $(JOBS) --out $(CROSSINGS) | tee $(CROSSINGS).out
	$(VENV)/bin/python -m analysis.crossings table $(CROSSINGS)/spec --source "make crossings at commit $$(git describe --always --abbrev=7 --dirty=+changes)"

# the same benches on the extraction with wire resistance, at the typical passives, the passive sets and
# ff 125 C 1.62 V, without the tracking references; 4,677 s on five cores at 86b78c2
CROSSINGS_RC := build/crossings-rc
CROSSINGS_RC_JOBS ?= 6

crossings-rc: venv conditions crossings-config views
	set -o pipefail; signoff sim signoff/crossings.toml dc ac twotone load -D "layout=build/gds/{cell}.gds" \
		--corner $$($(VENV)/bin/python -m analysis.crossings names --untracked) -j $(CROSSINGS_RC_JOBS) \
		--out $(CROSSINGS_RC) | tee $(CROSSINGS_RC).out
	$(VENV)/bin/python -m analysis.crossings table $(CROSSINGS_RC)/spec --untracked --out doc/crossings_rc_results.rst \
		--source "make crossings-rc at commit $$(git describe --always --abbrev=7 --dirty=+changes)"

# the schematic's netlist; xschem exits 1 without a netlist when HOME holds no .xschem folder,
# so it runs with a home of its own under build/
SCHEMATIC := design/transconductor.sch
SCHEMATIC_OUT := build/xschem
SCHEMATIC_NETLIST = $(SCHEMATIC_OUT)/$(notdir $(SCHEMATIC:.sch=.spice))
XSCHEM_HOME := build/xschem-home

schematic:
	@if [ -z "$(PDK_ROOT)" ]; then echo "schematic: PDK_ROOT is not set"; exit 1; fi
	mkdir -p $(XSCHEM_HOME)/.xschem $(SCHEMATIC_OUT)
	rm -f $(SCHEMATIC_NETLIST)
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
		-o $(SCHEMATIC_OUT) --tcl 'set top_is_subckt 1; set undo_type memory' $(SCHEMATIC)
	@if [ ! -s $(SCHEMATIC_NETLIST) ]; then echo "schematic: xschem wrote no $(SCHEMATIC_NETLIST)"; exit 1; fi
	@if ! grep -Fqx '.subckt transconductor inp inn outp outn ibias1 ibias2 vdd vss' $(SCHEMATIC_NETLIST); then \
		echo "schematic: $(SCHEMATIC_NETLIST) holds no .subckt transconductor with the ports inp inn outp outn ibias1 ibias2 vdd vss"; \
		exit 1; \
	fi

test: cargo-test pytest sizing-verify lef-read rings ring-lvs resistor-sizes signoff

cargo-test:
	$(CARGO) test --release --locked

pytest: venv views
	$(VENV)/bin/python -m pytest -q

# the whole search and study, which rewrites design/sizing.toml and doc/sizing.rst
sizing: venv
	$(VENV)/bin/python -m analysis.sizing

# the recorded pairs re-sized over the corners and the crossings of the passive sets, which rewrites
# design/sizing.toml and doc/sizing.rst
sizing-crossings: venv
	$(VENV)/bin/python -m analysis.sizing --crossings --work build/sizing-crossings

# the recorded design run again at every corner and compared with design/sizing.toml
sizing-verify: venv
	$(VENV)/bin/python -m analysis.sizing --verify --work build/sizing-verify

lef-read: views
	LEF_FILES="$(CELLS:%=build/lef/%.lef)" openroad -no_init -no_splash -exit tests/read_lef.tcl

# every built cell, so that a ring removed from any description fails here
rings: views
	@status=0; for cell in $(CELLS); do \
		$(GATIL) rings build/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

# sign-off's lvs refuses a schematic without a device, so the ring cells' extractions are
# compared with their netlists here
RING_CELLS := $(filter ptap_ring_% nwell_ring_% ntap_ring_%,$(CELLS))
ring-lvs: views venv
	rm -f $(RING_CELLS:%=build/extracted/%.spice)
	signoff extract signoff/tiles.toml $(RING_CELLS)
	$(VENV)/bin/python -m analysis.netlists --extracted build/extracted --schematic build/spice $(RING_CELLS)

# sign-off's lvs does not compare resistor bodies, so the res_high_po devices of every cell that
# holds them are compared here, extraction against netlist
resistor-sizes: views venv
	@cells="$$($(VENV)/bin/python -m analysis.resistor_sizes --list build/spice)" || { echo "$$cells"; exit 1; }; \
	if [ -z "$$cells" ]; then echo "resistor sizes: no cell of build/spice holds a res_high_po device"; exit 1; fi; \
	cells=$$(echo $$cells); echo "resistor sizes: $$cells"; \
	rm -f $$(printf 'build/extracted/%s.spice ' $$cells); \
	signoff extract signoff/tiles.toml $$cells && \
	$(VENV)/bin/python -m analysis.resistor_sizes --extracted build/extracted --netlist build/spice $$cells

# both configurations run, either verdict can fail the target, and both verdicts close the output;
# the transconductor is extracted with capacitance alone here, since its spec group and faults on the
# extraction with wire resistance take about 13 core-hours (gatil:extraction:rc in signoff/pending)
TRANSCONDUCTOR_VARS := -D parasitics=c

signoff: views
	@status=0; for config in $(CONFIGS); do \
		vars=; [ $$config != transconductor ] || vars="$(TRANSCONDUCTOR_VARS)"; \
		signoff run signoff/$$config.toml $$vars | tee build/signoff-$$config.txt; \
		[ $${PIPESTATUS[0]} = 0 ] || status=1; \
	done; \
	echo "verdicts:"; for config in $(CONFIGS); do tail -n 1 build/signoff-$$config.txt; done; \
	exit $$status

# the transconductor's benches beside its sign-off: on the schematic, on the extraction with and
# without wire resistance at EXTRACTION_CORNERS, and on the drawn devices with one class of parasitics
# at a time; the four benches on the extraction with wire resistance take about an hour a corner
# and core
EXTRACTION := build/signoff/extraction
EXTRACTION_CORNERS ?= tt,ff_cold,sf_cold
EXTRACTION_BENCHES ?= dc ac twotone slope
CLASSES := drawn output_c coupling_c other_c tail_r vss_r input_r output_r vdd_r other_r
CLASSES_RUN ?= $(CLASSES)
CLASS_CORNERS ?= tt,ff_cold,sf_cold,ss_hot,fs_hot
COMMIT = $$(git describe --always --abbrev=7 --dirty=+changes)

extraction-schematic: views schematic
	@start=$$SECONDS; signoff sim signoff/transconductor.toml dc ac twotone slope offset --schematic \
		--out $(EXTRACTION)/schematic && echo "extraction-schematic: $$((SECONDS - start)) s"

extraction-c extraction-rc: extraction-%: views
	@start=$$SECONDS; signoff sim signoff/transconductor.toml $(EXTRACTION_BENCHES) --corner $(EXTRACTION_CORNERS) \
		--samples 0 -D parasitics=$* --out $(EXTRACTION)/$* && echo "extraction-$*: $$((SECONDS - start)) s"

# the twotone bench on the extraction with wire resistance at the other corners
OTHER_CORNERS ?= tt_cold,tt_hot,ss_cold,ss_hot,ff_hot,sf_hot,fs_cold,fs_hot

extraction-rc-twotone: views
	signoff sim signoff/transconductor.toml twotone --corner $(OTHER_CORNERS) --samples 0 -D parasitics=rc \
		--out $(EXTRACTION)/rc-twotone

# the mismatch rows with wire resistance, over the sign-off's 40 samples at tt
extraction-rc-samples: views
	signoff sim signoff/transconductor.toml twotone offset --corner tt -D parasitics=rc --out $(EXTRACTION)/rc-samples

# the dc and ac benches, which run in seconds on it, on the extraction with wire resistance at every corner
extraction-rc-all: views
	signoff sim signoff/transconductor.toml dc ac -D parasitics=rc --out $(EXTRACTION)/rc-all

extraction-classes: venv
	@for class in $(CLASSES_RUN); do \
		keep=$${class/drawn/}; \
		$(VENV)/bin/python -m analysis.parasitics $(EXTRACTION)/rc/netlists/transconductor.spice --keep "$$keep" \
			--out $(EXTRACTION)/$$class.spice || exit 1; \
		start=$$SECONDS; signoff sim signoff/transconductor.toml dc ac twotone --corner $(CLASS_CORNERS) \
			--samples 0 --schematic -D schematic=$(EXTRACTION)/$$class.spice --out $(EXTRACTION)/class-$$class \
			|| exit 1; echo "extraction-classes: $$class $$((SECONDS - start)) s"; \
	done

# the outputs' wiring in the sign-off run's extraction against a hand estimate, and the whole output
# node against its budget of 60 fF, which it fails (gatil:budget:output_capacitance)
output-capacitance: views venv
	$(VENV)/bin/python -m analysis.output_capacitance --node

# the tables of doc/transconductor.rst from the runs above and the sign-off run in build/signoff,
# each named by the commit that it ran at
SIGNOFF_COMMIT ?= $(COMMIT)
SCHEMATIC_COMMIT ?= $(COMMIT)
RC_COMMIT ?= $(COMMIT)
RC_ALL_COMMIT ?= $(COMMIT)
CLASSES_COMMIT ?= $(COMMIT)

extraction-tables: venv
	$(VENV)/bin/python -m analysis.corner_table build/signoff/transconductor/spec/values.csv --netlist layout \
		--run "capacitance alone (signoff run -D parasitics=c at $(SIGNOFF_COMMIT))" --dc build/signoff/transconductor/spec/dc \
		--beside $(EXTRACTION)/schematic/spec/values.csv --beside-dc $(EXTRACTION)/schematic/spec/dc \
		--beside-run "the schematic (signoff sim --schematic at $(SCHEMATIC_COMMIT))" --out doc/extraction_results.rst
	$(VENV)/bin/python -m analysis.corner_table $(EXTRACTION)/rc/spec/values.csv --netlist layout \
		--run "wire resistance (signoff sim -D parasitics=rc at $(RC_COMMIT))" --dc $(EXTRACTION)/rc/spec/dc \
		--beside $(EXTRACTION)/c/spec/values.csv --beside-netlist layout --beside-dc $(EXTRACTION)/c/spec/dc \
		--beside-run "capacitance alone (signoff sim -D parasitics=c at $(RC_COMMIT))" --corners $(EXTRACTION_CORNERS) --out doc/extraction_rc.rst
	$(VENV)/bin/python -m analysis.corner_table $(EXTRACTION)/rc-twotone/spec/values.csv --netlist layout \
		--run "wire resistance (signoff sim -D parasitics=rc at $(RC_COMMIT))" \
		--beside build/signoff/transconductor/spec/values.csv --beside-netlist layout \
		--beside-run "capacitance alone (signoff run -D parasitics=c at $(SIGNOFF_COMMIT))" --corners $(OTHER_CORNERS) \
		--out doc/extraction_rc_twotone.rst
	$(VENV)/bin/python -m analysis.corner_table $(EXTRACTION)/rc-all/spec/values.csv --netlist layout \
		--run "wire resistance (signoff sim -D parasitics=rc at $(RC_ALL_COMMIT))" --dc $(EXTRACTION)/rc-all/spec/dc \
		--beside $(EXTRACTION)/schematic/spec/values.csv --beside-dc $(EXTRACTION)/schematic/spec/dc \
		--beside-run "the schematic (signoff sim --schematic at $(SCHEMATIC_COMMIT))" --out doc/extraction_rc_all.rst
	$(VENV)/bin/python -m analysis.corner_table $(EXTRACTION)/schematic/spec/values.csv \
		--run "the schematic (signoff sim --schematic at $(SCHEMATIC_COMMIT)) and of the layout's devices with one class of parasitics at a time (make extraction-classes at $(CLASSES_COMMIT))" \
		--drawn $(EXTRACTION)/class-drawn/spec/values.csv \
		$(foreach class,$(filter-out drawn,$(CLASSES)),--class $(class)=$(EXTRACTION)/class-$(class)/spec/values.csv) \
		--corners $(CLASS_CORNERS) --out doc/extraction_classes.rst

clean:
	rm -rf build target
