PYTHON ?= python3
BUILD ?= build
REQUEST ?= cestune/request.toml
CESTUNE = $(PYTHON) -m cestune --build $(BUILD)

# each step's own sources; the sizing also reads the spiral geometry of layout/spiral.py and layers.py
CORNERS = cestune/corners.py signoff/lna.limits.toml
SIZING_SOURCES = $(wildcard cestune/sizing/*.py cestune/sizing/data/*) cestune/spiral.py cestune/process.py \
	cestune/layout/__init__.py cestune/layout/spiral.py cestune/layers.py cestune/files.py $(CORNERS)
NETLIST_SOURCES = $(wildcard cestune/netlist/*.py cestune/netlist/templates/*.j2) cestune/spice_format.py
REFINE_SOURCES = $(wildcard cestune/refine/*.py) benches/tool.sp cestune/spice/inductor2.lib $(CORNERS)
# the kit tables, their generators and the kit model files that their decks can read
KIT_TABLES = $(addprefix cestune/sizing/data/,npn13g2.csv varactor.csv pmos_vsg.csv)
KIT_TABLE_SOURCES = $(addprefix cestune/sizing/,kit_tables.py characterise.py varactor.py bias_check.py bias.py) \
	$(CORNERS)
KIT_MODELS = $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/*.lib)
VIEWS_SOURCES = $(wildcard cestune/views/*.py)
LAYOUT_SOURCES = $(wildcard cestune/layout/*.py) cestune/layers.py cestune/netlist/__init__.py cestune/spice_format.py
EXTRACT_SOURCES = $(wildcard cestune/extract/*.py cestune/extract/*.lvs) cestune/process.py cestune/layers.py \
	cestune/spice/inductor2.lib

.PHONY: all install size netlist refine views copy-views layout extract checks test signoff pending clean

# The comparison with the bench record is left out of all, because a changed netlist makes the record stale
# and a new record needs a sign-off run of what all builds; CI builds all and views.
all: $(BUILD)/extracted/lna_input.spice $(BUILD)/views/profile_table.csv

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'
	mkdir -p $(BUILD) && touch $@

install: $(BUILD)/.installed

# The check rebuilds only the stale tables. The witness then takes the time of its newest input rather than the
# present, so that the sizing is made again only when a table or one of its own sources is newer than it.
$(BUILD)/sizing/kit_tables.checked: $(KIT_TABLES) $(KIT_TABLE_SOURCES) $(KIT_MODELS) | $(BUILD)/.installed
	$(PYTHON) -m cestune.sizing.kit_tables --if-stale
	mkdir -p $(@D) && touch -r "$$(ls -td $^ | head -n 1)" $@

$(BUILD)/sizing/sizing.json $(BUILD)/sizing/predictions.json &: $(BUILD)/.installed $(BUILD)/sizing/kit_tables.checked \
	$(SIZING_SOURCES) $(REQUEST)
	$(CESTUNE) size --request $(REQUEST)

$(BUILD)/netlist/lna_input.spice $(BUILD)/netlist/lna.spice &: $(BUILD)/sizing/sizing.json $(NETLIST_SOURCES)
	$(CESTUNE) netlist

$(BUILD)/sizing/refined.json: $(BUILD)/sizing/sizing.json $(BUILD)/netlist/lna.spice $(REFINE_SOURCES)
	$(CESTUNE) refine

$(BUILD)/views/profile_table.csv: $(BUILD)/sizing/sizing.json $(BUILD)/sizing/refined.json $(VIEWS_SOURCES)
	$(PYTHON) -m cestune.views.profile_table $(BUILD)

$(BUILD)/views/corrections.toml: $(BUILD)/sizing/predictions.json views/bench_figures.csv $(BUILD)/netlist/lna.spice \
	$(VIEWS_SOURCES)
	$(PYTHON) -m cestune.views.corrections $(BUILD)

$(BUILD)/views/comparison.csv: $(BUILD)/sizing/predictions.json views/bench_figures.csv $(BUILD)/netlist/lna.spice \
	cestune/views/comparison_causes.toml $(VIEWS_SOURCES)
	$(PYTHON) -m cestune.views.comparison $(BUILD)

$(BUILD)/gds/lna_input.gds: $(BUILD)/sizing/sizing.json $(LAYOUT_SOURCES)
	$(CESTUNE) layout

$(BUILD)/extracted/lna_input.spice: $(BUILD)/gds/lna_input.gds $(BUILD)/netlist/lna_input.spice $(EXTRACT_SOURCES)
	$(CESTUNE) extract

size: $(BUILD)/sizing/sizing.json
netlist: $(BUILD)/netlist/lna_input.spice $(BUILD)/netlist/lna.spice
refine: $(BUILD)/sizing/refined.json
views: $(BUILD)/views/profile_table.csv $(BUILD)/views/corrections.toml $(BUILD)/views/comparison.csv

# The corrections are copied first and the views built again, because the sizing reads them and the comparison
# follows the sizing. They are copied only when they changed, so that an equal copy does not resize the design.
copy-views: $(BUILD)/views/corrections.toml
	cmp -s $(BUILD)/views/corrections.toml cestune/sizing/data/corrections.toml || \
		cp $(BUILD)/views/corrections.toml cestune/sizing/data/corrections.toml
	$(MAKE) views
	cp $(BUILD)/views/profile_table.csv views/profile_table.csv
	cp $(BUILD)/views/profile_table.rst doc/profile_table.rst
	cp $(BUILD)/views/comparison.csv views/comparison.csv
	cp $(BUILD)/views/comparison.rst doc/comparison_table.rst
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
