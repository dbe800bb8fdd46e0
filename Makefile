MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

.PHONY: all layouts signoff test cv clean

all: signoff

layouts: build/mag/.done

build/mag/.done: $(wildcard primitives/*.py) primitives/instances.toml
	$(PYTHON) -m primitives.build --out build
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) build.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@touch $@

signoff: layouts
	signoff run signoff/primitives.toml
	signoff run signoff/oscillator.toml

test: layouts
	$(PYTHON) -m pytest -q tests

cv:
	$(PYTHON) benches/cv.py

clean:
	rm -rf build
