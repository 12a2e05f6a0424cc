PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIKRA := $(PY) -m sikra
CONFIGS := signoff/tiles.toml signoff/stimchan.toml

.PHONY: all venv tiles cells blocks rulecheck signoff test clean

all: signoff

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/done

tiles: venv
	$(SIKRA) build tiles

cells: venv
	$(SIKRA) build cells

blocks: venv
	$(SIKRA) block stimchan --bits 4

# the tiles and cells; a block's copies of them carry no labels, so the rule check reads the parts' own GDS
# (stimchan, and stimchan3 or stimchan5 when built)
BLOCK_GDS := build/gds/stimchan%.gds
rulecheck: tiles cells
	$(SIKRA) check $(filter-out $(BLOCK_GDS),$(wildcard build/gds/*.gds))

signoff: tiles cells blocks
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build

.PHONY: sizing

# outside CI: about 30 s of ngspice, at most 3 runs at once
sizing: venv
	$(PY) -m sikra.sizing
