CELLS := gec_ring_stage_1 gec_arbiter_latch_1 gec_puf_bit_1
VENV := .venv
PY := $(VENV)/bin/python
GEC := target/release/gec
# cells whose TOML has mirror pairs, for the pair-capacitance report
PAIRED := $(strip $(foreach cell,$(CELLS),$(if $(shell grep -l '^\[\[mirror\]\]' cells/$(cell)/$(cell).toml),$(cell))))
export CARGO_HOME ?= $(CURDIR)/build/cargo

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all views test cargo-test pytest pair-report signoff clean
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

signoff: views
	signoff run signoff/gec.toml

cargo-test: $(VENV)/stamp
	cargo test --release --locked -q

# the solver and pin access tables are printed even when a test fails, so the run ends with them
pytest: $(VENV)/stamp $(GEC) views
	rm -f build/solver_cases/*.table build/pin_access.txt
	$(PY) -m pytest -q tests; status=$$?; \
	echo "solver cases, z3 and CP-SAT on each stage:"; \
	awk 'NR == 1 || FNR > 1' build/solver_cases/*.table || echo "no solver table was written"; \
	echo "pin access of the committed LEF:"; \
	cat build/pin_access.txt || echo "no pin access table was written"; \
	exit $$status

# the wiring capacitance of both nets of each mirrored pair; a pair over its bound must stand on
# signoff/pending. signoff extract empties its --out folder, so it gets one of its own.
pair-report: $(VENV)/stamp views
	signoff extract signoff/gec.toml $(PAIRED) --to build/extracted --out build/signoff/pair_extract
	$(PY) tools/pair_cap.py --extracted build/extracted $(PAIRED)

test: cargo-test pytest pair-report

clean:
	rm -rf build target
