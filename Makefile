PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp
BUILDS := $(addprefix build-,$(KITS))
CONFIGS := $(foreach kit,$(KITS),signoff/vco_$(kit).toml)

SPEC := specs/ism_2g4.toml
OUT := build
CORE := params/core.toml

.PHONY: all build $(BUILDS) tables size bench-size test pytest signoff clean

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

# Writes build/<kit>/sizing.json and the committed core parameters that the layouts read. Status 3 means
# the designs are written with some row predicted unmet, which the build reports and goes on from.
size: $(BIN)/kartank
	@$(BIN)/kartank size $(SPEC) --out $(OUT) --core $(CORE); status=$$?; \
	if [ $$status -eq 3 ]; then echo "make size: rows predicted unmet (listed above); the build goes on"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi

# A benchmark, not a test: one sizing of the default specification on one core, with the tables built or
# reused first; it prints the CPU seconds of each kit's search beside the designs tried
bench-size: tables
	@taskset -c 0 $(BIN)/kartank size $(SPEC) --out build --brief; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 3 ]

pytest: $(BIN)/kartank
	$(BIN)/python -m pytest -q

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -v $$config || exit 1; done

test: pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
