# scl-rampart build and test

PYTHON ?= python3
OPENROAD ?= openroad
CELLS := $(shell $(PYTHON) -m rampart.layout --list signoff/rampart.toml)
STAMP = @date +%s > build/.stage
ELAPSED = @echo "stage $(1): $$(( $$(date +%s) - $$(cat build/.stage) )) s"

.PHONY: all gds magic islands extracted lef lib characterise block views test pytest rulecheck hardening hardening-check mismatch signoff clean lock review references sizing reset

all: lef islands lib block

build:
	mkdir -p build

# Layout of every row cell
gds: | build
	$(PYTHON) -m rampart.layout $(CELLS)

# Magic's netlists, with the project's islands left out
magic: gds
	signoff extract signoff/rampart.toml -D islands= --to build/magic $(CELLS)

# Island capacitance added (R6)
islands: magic
	$(PYTHON) -m rampart.extract $(CELLS)

# The netlists that the sign-off simulates, for the characteriser
extracted: islands
	signoff extract signoff/rampart.toml --to build/extracted $(CELLS)

# Abstracts
lef: gds
	$(PYTHON) -m rampart.lef --out build/lef $(CELLS)

# Liberty, Verilog and the cell table, from the characteriser
lib: extracted lef
	$(STAMP)
	$(PYTHON) -m rampart.characterise
	$(call ELAPSED,characterisation)

# The name that the generated views give the step above
characterise: lib

# Netlist, flow and GDS of the routed block
block: gds lef
	$(PYTHON) -m rampart.block
	$(STAMP)
	$(OPENROAD) -exit -no_init flow/block.tcl > build/block/flow.log 2>&1 || { tail -n 20 build/block/flow.log; exit 1; }
	@grep "^flow:" build/block/flow.log
	$(call ELAPSED,flow)
	$(PYTHON) -m rampart.merge

# Copy the views just built over the committed ones, which [[rebuilt]] compares
views:
	for file in build/lef/rampart.lef build/lef/rampart_site.lef build/lib/*.lib build/verilog/rampart.v build/doc/cells.rst; do \
	  test -f $$file || { echo "views: $$file is not built; run make first"; exit 1; }; \
	done
	mkdir -p lib verilog
	cp build/lef/rampart.lef build/lef/rampart_site.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/rampart.v verilog/
	cp build/doc/cells.rst doc/

# Tests and sign-off of what make built
test:
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory rulecheck
	$(MAKE) --no-print-directory hardening-check
	$(MAKE) --no-print-directory signoff

pytest: | build
	$(STAMP)
	$(PYTHON) -m pytest
	$(call ELAPSED,pytest)

# Guard rings and pair spacing of every drawn cell, on its GDS
rulecheck: gds
	$(STAMP)
	$(PYTHON) -m rampart.hardening.rulecheck $(CELLS)
	$(call ELAPSED,rule check)

# Upset study of every node, which writes doc/hardening.rst
hardening: extracted
	$(STAMP)
	$(PYTHON) -m rampart.hardening.upset
	$(call ELAPSED,upset study)

# Swing of BUF under the kit's mismatch models, which writes its tables into doc/spec.rst
mismatch: extracted
	$(STAMP)
	$(PYTHON) -m rampart.mismatch
	$(call ELAPSED,mismatch study)

# One cell at one corner of the study, against the committed table
hardening-check: extracted
	$(STAMP)
	$(PYTHON) -m rampart.hardening.upset --cells rampart_buf_1 --corners typ_1p20V_125C --compare doc/hardening.rst
	$(call ELAPSED,upset check)

# The library first, then the bias block alone on its nine corners
signoff: | build
	$(STAMP)
	signoff run signoff/rampart.toml
	$(call ELAPSED,sign-off)
	$(STAMP)
	signoff run signoff/bias.toml
	$(call ELAPSED,bias sign-off)

clean:
	rm -rf build

# Copy the locked limits, which signoff run compares with the lock itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Cases of the second review, on BUF with an ideal VBP and a 10 nA mirror for VBN
review: islands
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in s1_rails s3_vbp_step; do \
	  echo "review: $$deck"; \
	  PDK=ihp-sg13g2 ngspice -b ../../benches/review/$$deck.sp > $$deck.out 2>&1 || exit 1; \
	  grep -E "^[a-z_()-]+.* = " $$deck.out; \
	done

# Swing and stage current against errors in IREF and VSWREF, at the library's corners
references: islands
	signoff sim signoff/rampart.toml references

# Lower pair's length against its drain-source voltage, on the schematics (R1)
sizing:
	$(PYTHON) benches/sizing/sweep.py

# Reset of DFFR at ss, 1.08 V, 125 C on its extracted netlist, RST pulsed with CLK high and low
reset: | build
	$(PYTHON) -m rampart.bench reset --corner slow_1p08V_125C --out build
