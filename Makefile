# ASCUL under-voltage lockout

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function threshold trimrange trim ramp fall iq loop ripple psrr gating release search crossing \
	function_2cell threshold_2cell trim_2cell ramp_2cell fall_2cell model_2cell search_2cell crossing_2cell
CROSSINGS := ss_lowres_cold ff_highres_hot ss_hot ff_cold
CROSSING_BENCHES := trim trimrange function ramp search crossing trim_2cell function_2cell ramp_2cell search_2cell \
	crossing_2cell
TOP_CROSSING_BENCHES := brownout brownout_2cell
SHARE_CORNERS := ss_cold ff_hot sf fs

.PHONY: all typical layout gds logic flow compare-reduced budget datasheet-curves test pytest signoff pending crossings \
	share-2cell mismatch-2cell mismatch-crossing mismatch-brownout stress margins clean

all: typical

# Every bench of the whole circuit at the typical corner, on the nominal part
# only: the 30 mismatch samples of the mismatch rows are left to make test
# (--samples 0). JOBS benches run at a time, each ngspice on one thread, and
# each bench's output is printed in turn once all have run. A bench whose row
# is missed still lets the others run, and make fails at the end.
# The bias study takes operating points, and with the extracted divider the
# operating point fails (gmin stepping gives up and a res_xhigh_po expression
# overflows), so it runs on the schematic, as the design notes record it.
JOBS ?= $(shell nproc)
typical: layout
	@rm -rf build/typical; mkdir -p build/typical; status=0; \
	printf '%s\n' $(TYPICAL_BENCHES) bias | xargs -P $(JOBS) -I{} sh -c \
		'if [ {} = bias ]; then where=--schematic; else where=; fi; \
		signoff sim signoff/ascul.toml {} --corner tt --samples 0 $$where > build/typical/{}.log 2>&1 \
			|| echo "{}: a row missed or the bench failed" >> build/typical/{}.log' ; \
	for bench in $(TYPICAL_BENCHES) bias; do \
		if [ ! -s build/typical/$$bench.log ]; then echo "$$bench: never ran"; status=1; continue; fi; \
		cat build/typical/$$bench.log; \
		if grep -q "a row missed or the bench failed" build/typical/$$bench.log; then status=1; fi; \
	done; \
	exit $$status

# The benches simulate the divider from build/reduced, where each chain of
# units in Magic's extraction is one device; the tops' flat extractions are
# reduced the same way, and their LEF abstracts go to build/lef.
layout: gds
	signoff extract signoff/ascul_core.toml ascul_divider
	$(PYTHON) scripts/reduce_divider.py build/extracted/ascul_divider.spice build/reduced/ascul_divider.spice
	signoff extract signoff/extract/ascul_tops.toml ascul_uvlo ascul_uvlo2
	$(PYTHON) scripts/reduce_divider.py build/extracted/ascul_uvlo.spice build/reduced/ascul_uvlo.spice
	$(PYTHON) scripts/reduce_divider.py build/extracted/ascul_uvlo2.spice build/reduced/ascul_uvlo2.spice
	$(PYTHON_EXE) scripts/write_lef.py

# Drawing alone, for a build that must go on where lvs fails (the layout fault),
# because signoff extract refuses such a layout.
gds:
	$(PYTHON_EXE) layout/ascul_layout.py

# The trim search logic alone: its Icarus bench, and the stock OpenROAD flow
# with the routed block's view for the docs
logic:
	signoff sim signoff/ascul.toml logic --out build/sim/logic

flow:
	signoff sim signoff/ascul.toml flow --out build/sim/flow
	$(PYTHON_EXE) scripts/plot_flow.py

test: layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Outside CI: the corner combinations that the five corners leave out. A miss
# is printed and recorded in build/crossings/summary.txt, and make goes on.
crossings:
	@mkdir -p build/crossings; : > build/crossings/summary.txt; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/ascul_crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$corner-$$bench 2>&1 | tee -a build/crossings/summary.txt; \
	done; for bench in $(TOP_CROSSING_BENCHES); do \
		signoff sim signoff/crossings/ascul_top_crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$corner-$$bench 2>&1 | tee -a build/crossings/summary.txt; \
	done; done

# Outside CI: thresholds and the 100 us ramp on Magic's whole divider against
# the reduced one, at tt and ss_cold. They must agree within 1 mV and 0.1 us.
compare-reduced: layout
	$(PYTHON) scripts/compare_reduced.py

# Outside CI: the threshold error budget and the noise estimate at tt, from
# runs of the blocks alone.
budget: layout
	signoff sim signoff/budget/ascul_budget.toml budget --corner tt --samples 0 --out build/budget/budget
	signoff sim signoff/budget/ascul_budget.toml noise --corner tt --samples 0 --out build/budget/noise

# Outside CI: the bias-good detector's margins in the whole core on 30
# mismatch samples, from device currents that exist on the schematic only.
margins:
	signoff sim signoff/margins/ascul_margins.toml detector --schematic --samples 30 --corner tt,ss_cold,ff_hot \
		--at temp=-40,85 --out build/margins

# Outside CI: the datasheet's curves, from the last whole run of
# signoff/ascul.toml and the two benches of the datasheet configuration.
datasheet-curves: layout
	signoff sim signoff/datasheet/ascul_datasheet.toml rate --corner tt --samples 0 \
		--out build/datasheet_curves/rate
	signoff sim signoff/datasheet/ascul_datasheet.toml iq_sweep --corner tt,ss_cold,ff_hot -j 3 \
		--samples 0 --out build/datasheet_curves/iq_sweep
	$(PYTHON) scripts/plot_datasheet.py --signoff build/signoff/ascul \
		--curves build/datasheet_curves --out doc

# Outside CI: the share of 30 mismatch samples whose two-cell untrimmed
# threshold the two-cell trim reaches, at the corners that the row leaves out
share-2cell: layout
	@for corner in $(SHARE_CORNERS); do \
		signoff sim signoff/ascul.toml threshold_2cell --corner $$corner --samples 30 \
			--out build/share_2cell/$$corner || true; \
	done
	$(PYTHON) scripts/share_2cell.py build/share_2cell $(SHARE_CORNERS)

# Outside CI: the two-cell part's triangles and its trim search on 30
# mismatch samples at both temperature ends
mismatch-2cell: layout
	signoff sim signoff/mismatch_2cell/ascul_mismatch_2cell.toml function_2cell search_2cell \
		--out build/mismatch_2cell

# Outside CI: the slow crossings with the load step and with ripple on 30
# mismatch samples at both temperature ends
mismatch-crossing: layout
	signoff sim signoff/mismatch_crossing/ascul_mismatch_crossing.toml crossing -j 4 \
		--out build/mismatch_crossing

# Outside CI: OUT on the return from a brown-out, on the flat one-cell top,
# on 30 mismatch samples at both temperature ends
mismatch-brownout: layout
	signoff sim signoff/mismatch_brownout/ascul_mismatch_brownout.toml brownout -j $(JOBS) \
		--out build/mismatch_brownout

# Outside CI: device voltages of the two-cell part at 9 V, its junctions with
# the cells 0.4 V apart and the leakage of an off trim switch
stress: layout
	signoff sim signoff/stress/ascul_stress.toml stress --corner ff_hot,ss_cold --samples 0 \
		--out build/stress

clean:
	rm -rf build .pytest_cache
