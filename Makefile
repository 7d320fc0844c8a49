PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

# decks and PCells need the IHP kit, whatever PDK the shell has
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

BLOCKS := xquad lpf5

.PHONY: all env design netlists layout test unit signoff clean

all: env design

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

design: env
	$(PY) -m lavgyro design

# rebuilt from the fits, compared with the committed copies by signoff
netlists: env
	$(PY) -m lavgyro design --out $(BUILD)

layout: env netlists
	$(PY) -m layout.xquad --netlist cells/xquad.spice --out $(BUILD)/gds/xquad.gds
	$(PY) -m layout.lpf5 --netlist cells/lpf5.spice --out $(BUILD)/gds/lpf5.gds

unit: env
	$(PY) -m pytest -q tests

signoff: netlists layout
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

test: unit signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
