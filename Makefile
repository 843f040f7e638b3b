PYTHON ?= python3
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: setup netlists rtl build loop test signoff check clean

setup:
	$(PYTHON) scripts/setup.py

netlists:
	$(PYTHON) scripts/netlist.py

rtl:
	$(PYTHON) scripts/build_rtl.py

build: netlists rtl

loop: setup build
	$(PYTHON) scripts/loop_tt.py

test: setup build
	$(PYTHON) -m pytest tests -q

signoff: build
	$(PYTHON) scripts/signoff_all.py

check: test signoff

clean:
	rm -rf build
