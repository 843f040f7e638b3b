PYTHON ?= python3
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: setup netlists rtl layout build loop test signoff check crossings clean

setup:
	$(PYTHON) scripts/setup.py

netlists:
	$(PYTHON) scripts/netlist.py

rtl:
	$(PYTHON) scripts/build_rtl.py

layout: netlists
	$(PYTHON) scripts/layout.py

build: netlists rtl layout

loop: setup build
	$(PYTHON) scripts/loop_tt.py

test: setup build
	$(PYTHON) -m pytest tests -q

signoff: build
	$(PYTHON) scripts/signoff_all.py

check: test signoff

# outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
crossings: setup build
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
