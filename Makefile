PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp
BUILDS := $(addprefix build-,$(KITS))
CONFIGS := $(foreach kit,$(KITS),signoff/vco_$(kit).toml)

SPEC := specs/ism_2g4.toml

.PHONY: all build $(BUILDS) tables size test pytest signoff clean

all: size build

$(BIN)/kartank: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,plot]'
	touch $@

build: $(BUILDS)

$(BUILDS): build-%: $(BIN)/kartank
	$(BIN)/kartank build --out build --kit $*

tables: $(BIN)/kartank
	$(BIN)/kartank tables --out build

# Writes build/<kit>/sizing.json and the committed core parameters that the layouts read
size: $(BIN)/kartank
	$(BIN)/kartank size $(SPEC) --out build --core params/core.toml

pytest: $(BIN)/kartank
	$(BIN)/python -m pytest -q

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -v $$config || exit 1; done

test: pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
