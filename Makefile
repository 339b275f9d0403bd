# kuslice build

PYTHON ?= python3
BUILD := build
INSTALLED := $(BUILD)/.installed

CHARACTERISED := kuslice__latbit_1 kuslice__wgate_1 kuslice__nand3_1 kuslice__a22oi_1 kuslice__ebufn_2
# ngspice processes at a time (default: nproc)
JOBS ?=

.PHONY: all install cells extract lib views rules test pytest block signoff pfet-study clean

all: cells

# Install the package and its test tools once
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]"
	mkdir -p $(BUILD)
	touch $@

cells: $(INSTALLED)
	$(PYTHON) -m kuslice.build --out $(BUILD)

extract: cells
	signoff extract signoff/kuslice.toml $(CHARACTERISED)

# Characterise at every corner and write the Liberty
lib: extract
	$(PYTHON) -m kuslice.characterise $(CHARACTERISED) --out $(BUILD)/char $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m kuslice.liberty --lef $(BUILD)/lef/kuslice.lef --char $(BUILD)/char --out $(BUILD)/lib

# Copy the rebuilt views over the committed ones and write the specify delays
views: lib
	cp $(BUILD)/lef/kuslice.lef views/kuslice.lef
	cp $(BUILD)/lib/kuslice__*.lib views/
	$(PYTHON) -m kuslice.specify --liberty views/kuslice__tt_025C_1v80.lib

rules: $(INSTALLED)
	$(PYTHON) -m kuslice.rules --out data/rules.toml

# Measure both pfet forms on the extracted cells
pfet-study: cells
	for cell in nand3_1 latbit_1 a22oi_1 ebufn_2 wgate_1; do \
		signoff extract signoff/kuslice.toml kuslice__$$cell || exit 1; \
	done
	$(PYTHON) benches/pfet_threshold/run.py --out $(BUILD)/pfet_threshold

# Place and route the block of the central cells, stream its GDS and draw it
block: cells
	$(PYTHON) -m kuslice.route --out $(BUILD)/block

pytest: extract
	$(PYTHON) -m pytest -q

signoff: lib
	signoff run signoff/kuslice.toml

test: pytest block signoff

clean:
	rm -rf $(BUILD)
