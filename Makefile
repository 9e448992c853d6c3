PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp
BUILDS := $(addprefix build-,$(KITS))
CONFIGS := $(foreach kit,$(KITS),signoff/vco_$(kit).toml)

.PHONY: all build $(BUILDS) tables test pytest signoff clean

all: build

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

pytest: $(BIN)/kartank
	$(BIN)/python -m pytest -q

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -v $$config || exit 1; done

test: pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
