CELLS := gec_ring_stage_1 gec_arbiter_latch_1 gec_puf_bit_1 gec_arbiter_switch_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=build/lib/gec_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)
comma := ,
empty :=
space := $(empty) $(empty)
CELL_LIST := $(subst $(space),$(comma),$(CELLS))
VENV := .venv
PY := $(VENV)/bin/python
GEC := target/release/gec
# cells whose TOML has mirror pairs, for the pair-capacitance report
PAIRED := $(strip $(foreach cell,$(CELLS),$(if $(shell grep -l '^\[\[mirror\]\]' cells/$(cell)/$(cell).toml),$(cell))))
export CARGO_HOME ?= $(CURDIR)/build/cargo

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all views lib verilog bench-char test cargo-test pytest pair-report ring-check signoff clean
.DELETE_ON_ERROR:

all: signoff

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

$(GEC): Cargo.toml $(wildcard crates/*/Cargo.toml crates/*/src/*.rs)
	cargo build --release --locked -q -p gec

include tech/template.mk

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.cdl cells/$$*/$$*.toml tech/template.toml $(GEC) $(VENV)/stamp $(wildcard solver/*.py solver/*.toml)
	$(GEC) layout --cdl cells/$*/$*.cdl --toml cells/$*/$*.toml --out build --python $(PY)

views: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

# signoff extract empties its --out folder, so every caller gets one of its own
build/extracted/stamp: $(CELLS:%=build/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) signoff/gec.toml
	signoff extract signoff/gec.toml $(CELLS) --to build/extracted --out build/signoff/char_extract
	touch $@

$(LIBS) &: build/extracted/stamp $(CELLS:%=build/lef/%.lef) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).char.toml) tech/char.toml signoff/gec.limits.toml $(GEC)
	$(GEC) char --cells $(CELL_LIST) --work build/char --out build/lib

# the specify blocks take the committed typical Liberty, so a model is rebuilt exactly
build/verilog/%.v: cells/$$*/$$*.model.v lib/gec_typ_1p20V_25C.lib $(GEC)
	$(GEC) verilog --cell $* --body $< --lib lib/gec_typ_1p20V_25C.lib --out $@

lib: $(LIBS)

verilog: $(MODELS)

# wall time and ngspice run count of the whole characterisation, from a fresh run folder;
# JOBS=2 gives the figure of the 2-core budget
bench-char: build/extracted/stamp views $(GEC)
	rm -rf build/bench-char
	$(GEC) char --cells $(CELL_LIST) --work build/bench-char --out build/bench-char/lib $(if $(JOBS),--jobs $(JOBS))
	@echo "cores on this machine: $$(nproc)"

signoff: views $(LIBS) $(MODELS)
	signoff run signoff/gec.toml

cargo-test: $(VENV)/stamp views build/extracted/stamp
	cargo test --release --locked -q

# the solver and pin access tables are printed even when a test fails, so the run ends with them
pytest: $(VENV)/stamp $(GEC) views build/extracted/stamp
	rm -f build/solver_cases/*.table build/pin_access.txt
	$(PY) -m pytest -q tests; status=$$?; \
	echo "solver cases, z3 and CP-SAT on each stage:"; \
	awk 'NR == 1 || FNR > 1' build/solver_cases/*.table || echo "no solver table was written"; \
	echo "pin access of the committed LEF:"; \
	cat build/pin_access.txt || echo "no pin access table was written"; \
	exit $$status

# the wiring capacitance of both nets of each mirrored pair; a pair over its bound must stand on
# signoff/pending
pair-report: $(VENV)/stamp build/extracted/stamp
	$(PY) tools/pair_cap.py --extracted build/extracted $(PAIRED)

# the ring bench's frequency against ten stage delays of one extracted stage, within 20%
ring-check: $(VENV)/stamp views build/extracted/stamp
	$(PY) tools/ring_check.py

test: cargo-test pytest pair-report ring-check

clean:
	rm -rf build target
