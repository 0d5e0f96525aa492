# Set-up and the two jobs the README names: `make tile` and `make test`.
PY      ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
STAMP   := $(VENV)/.installed
OUT     ?= build/
JOBS    ?= auto

.PHONY: tile gen test check clean venv release open characterize

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# The main job: generate the tile, characterize it (short forms: every row at tt and the
# extremes, post-layout where the row asks), sign it off and write the measured datasheet
# into build/ -- one progress line per stage (src/vufemtoamp/stages.py).
tile: $(STAMP)
	$(BIN)/python -m vufemtoamp.stages -o $(OUT)

# Only the views (SPICE, GDS, LEF, symbols; the datasheet says what is not measured): fast.
gen: $(STAMP)
	$(BIN)/vufemtoamp gen tile --vdd 1.2 --shift 0.4 --taps 8 --cint 200f --cref 100f --vref 0.3 --fclk 100k -o $(OUT)

# The tests CI runs (short forms of every bench, checker, faults).
test: $(STAMP)
	$(BIN)/python -m pytest -n $(JOBS) --dist loadgroup -q -rs --durations=25

check: $(STAMP)
	$(BIN)/vufemtoamp check

# Long forms outside the test suite: every bench at the kit's corners (FET, and R/C where a
# block holds a MIM or a poly resistor) x 3 temperatures, 200-run
# Monte Carlo, the tile's whole sign-off; then the datasheet (gen tile reads the results).
characterize: $(STAMP)
	$(BIN)/python -m vufemtoamp.stages --long -o $(OUT)

# The one list of figures not yet met (CI prints it last).
open: $(STAMP)
	@$(BIN)/python -m vufemtoamp.spec.open

# Version bump, datasheet/LEF snapshot in docs/release/, tag: refused (one line, exit 1)
# while the open list holds a row or any check row FAILS.
release: $(STAMP)
	$(BIN)/python -m vufemtoamp.release

clean:
	rm -rf build
