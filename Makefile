CONFIG := signoff/darter_quad.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all build test unit signoff demo characterise clean

all: build

build:
	signoff validate $(CONFIG)
	signoff validate signoff/darter_quad.limits.toml

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	tools/signoff_all.sh

test: build unit signoff

demo:
	$(SIM) ac --corner tt --at rsel=0,1 --out build/demo
	$(PYTHON) tools/plot_response.py build/demo doc/frequency_response.png

clean:
	rm -rf build spec
