# kuslice build

PYTHON ?= python3
BUILD := build

.PHONY: all cells views rules test pytest signoff clean

all: cells

cells:
	$(PYTHON) -m kuslice.build --out $(BUILD)

# Copy the rebuilt views over the committed ones
views: cells
	cp $(BUILD)/lef/kuslice.lef views/kuslice.lef

rules:
	$(PYTHON) -m kuslice.rules --out data/rules.toml

pytest: cells
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/kuslice.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
