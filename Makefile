PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp
BENCH_KITS := sky130
BUILDS := $(addprefix build-,$(KITS))
CONFIGS := $(foreach kit,$(KITS),signoff/vco_$(kit).toml)
EXTRACTED := sky130
MISMATCH := 4

SPEC := specs/ism_2g4.toml
OUT := build
CORE := params/core.toml
BENCH_CORE ?= 0

.PHONY: all build $(BUILDS) tables size wiring bench-size test pytest signoff clean

all: size build

$(BIN)/kartank: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,plot]'
	touch $@

build: $(BUILDS)

# The SKY130 build also writes the merged extraction that signoff simulates. kartank extract exits with 4
# where signoff extract finds that the layout does not match its schematic. No merged netlist is left then,
# and the build goes on, so that signoff's lvs reports a broken layout (a fault build's) instead of the build
# stopping. Any other failure of the extraction stops the build.
$(BUILDS): build-%: $(BIN)/kartank | $(OUT)/%/sizing.json
	$(BIN)/kartank build --out build --kit $*
	@if [ -n "$(filter $*,$(EXTRACTED))" ]; then $(BIN)/kartank extract --out build --kit $*; status=$$?; \
	if [ $$status -eq $(MISMATCH) ]; then echo "make build-$*: the layout does not match its schematic, so no merged netlist is written"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi; fi
	$(if $(filter $*,$(BENCH_KITS)),$(BIN)/kartank benches --out build --kit $*)

# The benches compare their figures with the engine's sizing record, so a build without one sizes first.
$(OUT)/%/sizing.json: | $(BIN)/kartank
	$(MAKE) size

tables: $(BIN)/kartank
	$(BIN)/kartank tables --out build

# Rewrites params/wiring.toml from the extraction of the committed core, for the engine's next sizing
wiring: build-sky130
	$(BIN)/kartank wiring --out build

# Writes build/<kit>/sizing.json and the committed core parameters that the layouts read. Status 3 means
# the designs are written with some row predicted unmet, which the build reports and goes on from.
size: $(BIN)/kartank
	@$(BIN)/kartank size $(SPEC) --out $(OUT) --core $(CORE); status=$$?; \
	if [ $$status -eq 3 ]; then echo "make size: rows predicted unmet (listed above); the build goes on"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi

# A benchmark, not a test: one sizing of the default specification on one core (BENCH_CORE), with the
# tables built or reused first; it prints the CPU seconds of each kit's search beside the designs tried
bench-size: tables
	@taskset -c $(BENCH_CORE) $(BIN)/kartank size $(SPEC) --out build --brief; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 3 ]

pytest: $(BIN)/kartank
	$(BIN)/python -m pytest -q

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -v $$config || exit 1; done

test: pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
