CONFIG := signoff/darter_quad.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all deps build test unit signoff demo characterise xi margins switch supply clean

all: build

# Python packages that the tests and the demo import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

build:
	signoff validate $(CONFIG)
	signoff validate signoff/darter_quad.limits.toml

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	tools/signoff_all.sh

test: build unit signoff

# signoff sim exits non-zero whenever a row misses at the point it runs (the 2 kHz cutoff row is
# judged on the 20 kHz run too), so the plot step checks that both responses were written.
demo: deps
	-$(SIM) ac --corner tt --at rsel=0,1 --out build/demo
	$(PYTHON) tools/plot_response.py build/demo doc/frequency_response.png

characterise: xi margins switch

xi:
	tools/characterise.sh xi tt,ss_cold,ff_hot 0,1

margins:
	tools/characterise.sh margins tt,ss_cold 0,1

switch:
	tools/characterise.sh switch tt,ss_cold,ff_hot 0

supply:
	tools/characterise.sh supply_start tt,ss_cold,ff_hot 0,1

clean:
	rm -rf build spec
