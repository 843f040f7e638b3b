PYTHON ?= python3
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: setup netlists rtl layout build loop test signoff check flow crossings quad-shares quad-ss-hot quad-budget area power \
	detector-resolution clean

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

# the logic through the stock OpenROAD flow, as the flow bench runs it, into build/flow
flow: setup
	$(PYTHON) flow/run.py --folder build/flow

# outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
crossings: setup build
	$(PYTHON) scripts/crossings.py

# outside CI: the quad bench with mismatch in one stage at a time, 20 seeds at tt
quad-shares: setup build
	$(PYTHON) scripts/quad_shares.py --corner tt --seeds 20 -j 4

# outside CI: quad_error over the same 20 seeds at ss_hot, on the extracted layout
quad-ss-hot: setup build
	signoff sim signoff/konquad.toml quad --corner ss_hot --samples 20 -j 4 --out build/signoff/quad_ss_hot

# outside CI: the quad bench's sensitivity to each device's length and threshold at tt and ss_hot, checked against
# 50 seeds at each corner, in build/quad_budget
QUAD_BUDGET = build/quad_budget
quad-budget: setup build
	status=0; for corner in tt ss_hot; do \
	  $(PYTHON) scripts/quad_budget.py --corner $$corner -j 4 --out $(QUAD_BUDGET) || status=1; \
	  signoff sim signoff/konquad.toml quad --corner $$corner --samples 50 -j 4 --out $(QUAD_BUDGET)/seeds_$$corner \
	    || status=1; \
	  $(PYTHON) scripts/quad_budget.py --corner $$corner --out $(QUAD_BUDGET) --check $(QUAD_BUDGET)/seeds_$$corner \
	    || status=1; \
	done; exit $$status

# outside CI: area by block, the logic's from the flow's figures (make area LOGIC=FILE)
area: setup build
	$(PYTHON) scripts/area.py $(if $(LOGIC),--logic $(LOGIC))

# outside CI: supply power by block at tt, open loop at the loop's codes
power: setup build
	$(PYTHON) benches/blocks/power.py --folder build/power

# outside CI: bb_early's settling after the retime edge for fb edges near the detector's threshold
detector-resolution: setup build
	$(PYTHON) benches/blocks/bbpd_resolution.py -j 2

clean:
	rm -rf build
