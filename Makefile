# havloop build and checks

PYTHON ?= python3
CONFIG := signoff/havloop.toml
CORNER ?= tt

.PHONY: all netlists cases check-generated pattern bench test signoff clean

all: netlists cases

# type out the regular netlists
netlists:
	$(PYTHON) circuits/generate.py

# type out the synthetic cases of the measurement tests
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_cell_cases.py
	$(PYTHON) tests/cases/make_power_cases.py

# the committed netlists and cases must be what the generators write
check-generated: netlists cases
	@changed=$$(git status --porcelain -- circuits/ tests/cases/); \
	if [ -n "$$changed" ]; then echo "generated files differ from the committed ones:"; echo "$$changed"; exit 1; fi

# one bench at one corner, for example: make bench BENCH=access CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: check-generated
	tests/signoff.sh

test: check-generated
	tests/measures.sh
	tests/signoff.sh

clean:
	rm -rf build
