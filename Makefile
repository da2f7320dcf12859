PYTHON ?= python3
BUILD ?= build
CESTUNE = $(PYTHON) -m cestune --build $(BUILD)
SOURCES = $(shell find cestune -name '*.py' -o -name '*.j2' -o -name '*.toml' -o -name '*.lib' -o -name '*.csv')

.PHONY: all install size netlist refine views copy-views layout extract checks test signoff pending clean

all: $(BUILD)/extracted/lna_input.spice $(BUILD)/views/profile_table.csv

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(BUILD) && touch $@

install: $(BUILD)/.installed

$(BUILD)/sizing/sizing.json: $(BUILD)/.installed $(SOURCES)
	$(CESTUNE) size

$(BUILD)/netlist/lna_input.spice $(BUILD)/netlist/lna.spice &: $(BUILD)/sizing/sizing.json
	$(CESTUNE) netlist

$(BUILD)/sizing/refined.json: $(BUILD)/netlist/lna.spice benches/tool.sp
	$(CESTUNE) refine

$(BUILD)/views/profile_table.csv: $(BUILD)/sizing/refined.json
	$(PYTHON) -m cestune.views.profile_table $(BUILD)

$(BUILD)/gds/lna_input.gds: $(BUILD)/sizing/sizing.json
	$(CESTUNE) layout

$(BUILD)/extracted/lna_input.spice: $(BUILD)/gds/lna_input.gds $(BUILD)/netlist/lna_input.spice
	$(CESTUNE) extract

size: $(BUILD)/sizing/sizing.json
netlist: $(BUILD)/netlist/lna_input.spice $(BUILD)/netlist/lna.spice
refine: $(BUILD)/sizing/refined.json
views: $(BUILD)/views/profile_table.csv

# the committed copies of the profile table must equal what the build writes
copy-views: $(BUILD)/views/profile_table.csv
	cp $(BUILD)/views/profile_table.csv views/profile_table.csv
	cp $(BUILD)/views/profile_table.rst doc/profile_table.rst
layout: $(BUILD)/gds/lna_input.gds
extract: $(BUILD)/extracted/lna_input.spice

checks: $(BUILD)/gds/lna_input.gds
	$(PYTHON) -m cestune.layout.checks $(BUILD)/gds/lna_input.gds
	$(PYTHON) -m cestune.layout.wide_lines $(BUILD)/gds/lna_input.gds
	$(PYTHON) -m cestune.layout.substrate_ties $(BUILD)/gds/lna_input.gds

test: $(BUILD)/.installed
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/lna.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
