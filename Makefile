# havloop build and checks

PYTHON ?= python3
CONFIG := signoff/havloop.toml
CORNER ?= tt

.PHONY: all netlists check-netlists pattern bench test signoff clean

all: netlists

# type out the regular netlists
netlists:
	$(PYTHON) circuits/generate.py

# the committed netlists must be what the generator writes
check-netlists: netlists
	git diff --exit-code -- circuits/

# one bench at one corner, for example: make bench BENCH=access CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: check-netlists
	tests/signoff.sh $(CONFIG)

test: check-netlists
	tests/measures.sh
	tests/signoff.sh $(CONFIG)

clean:
	rm -rf build
