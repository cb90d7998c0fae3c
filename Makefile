# ============================================================================
# Makefile: build, check and sign off the chase-wire cells
# ============================================================================

CENTRAL  := chw_inv_4 chw_buf_8 chw_str_1 chw_str_2
CELLS    := $(CENTRAL)
CASES    := lone_gate_pad inv_chain3 inv2_pins nand2_flip nor2_series inv_twins split_drivers split_tight chw_one chw_two \
            str1_chain_b str1_rise str1_keeper_late str1_fall str1_chain_c \
            str2_chain_b str2_rise str2_keeper str2_late str2_fall str2_chain_c order3 order3_rev order3_shared \
            and3_narrow ao21_folded merged_pass
VENV     := build/venv
PY       := $(VENV)/bin/python
Z3_ROOT   = $(abspath $(wildcard $(VENV)/lib/python3*/site-packages/z3))
CHWGEN   := build/gen/chwgen
JOBS     ?= $(shell nproc)
FLOW_HOME ?= /opt/orfs/flow


.PHONY: block block-stock central-signoff
.PHONY: all venv header header-check ladder ladder-check chwgen chwgen-cases fault-cases cross-check cells lef checks pin-access area stage-counts signoff test \
        test-python fault-cell clean extract char views str-liberty kit-compare hand-checks char-tests

all: signoff

# ---- tools ----
$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

venv: $(PY)

header: $(PY)
	$(PY) tech/extract_template.py

header-check: $(PY)
	$(PY) tech/extract_template.py --check

ladder: $(PY)
	$(PY) benches/ladder.py

ladder-check: $(PY)
	$(PY) benches/ladder.py --check

$(CHWGEN): $(PY) gen/CMakeLists.txt $(wildcard gen/src/*) gen/include/sg13g2_template.hpp
	cmake -S gen -B build/gen -DZ3_ROOT=$(Z3_ROOT) > /dev/null
	cmake --build build/gen -j $(JOBS)

chwgen: $(CHWGEN)

# ---- cells ----
build/gds/%.gds build/lef/%.lef: cells/%.cdl cells/limits.txt $(CHWGEN)
	$(CHWGEN) --cell $*

# an STR is solved as stage groups; a group whose problem is unchanged keeps its saved model
build/gds/chw_str_1.gds build/gds/chw_str_2.gds: $(wildcard cells/groups/*.cdl)

cells: $(foreach c,$(CELLS),build/gds/$(c).gds)

lef: cells
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/

# a planted fault re-solves one cell with a chwgen built from the patched copy
fault-cell: $(PY)
	cmake -S gen -B build/fault-gen -DZ3_ROOT=$(Z3_ROOT) > /dev/null
	cmake --build build/fault-gen -j $(JOBS)
	build/fault-gen/chwgen --cell $(FAULT_CELL)

# a planted layout fault writes an STR again from its saved models with a chwgen built from the
# patched copy, and solves nothing
fault-writer: $(PY)
	cmake -S gen -B build/fault-gen -DZ3_ROOT=$(Z3_ROOT) > /dev/null
	cmake --build build/fault-gen -j $(JOBS)
	build/fault-gen/chwgen --from-model build/solve/$(FAULT_CELL)

# a planted fault in an STR's CDL solves again only the stage group whose problem changed
fault-groups:
	$(CHWGEN) --cell $(FAULT_CELL)

# ---- solver cases ----
# A case that does not solve leaves no GDS, and its drawn items in signoff/cases.toml fail.
# The STR stage groups are cases too; their CDL is part of the STR cells.
define lay_cases
	@for c in $(CASES); do \
	  cdl=tests/cases/chwgen/$$c.cdl; [ -f $$cdl ] || cdl=cells/groups/$$c.cdl; \
	  $(1) --cell $$c --cdl $$cdl --limits tests/cases/chwgen/limits.txt \
	    --gds build/cases/gds --lef build/cases/lef --solve build/cases/solve || echo "$$c: no layout"; \
	done
endef

chwgen-cases: $(CHWGEN)
	$(call lay_cases,$(CHWGEN))

# a planted fault lays the cases out with a chwgen built from the patched copy
fault-cases: $(PY)
	cmake -S gen -B build/fault-gen -DZ3_ROOT=$(Z3_ROOT) > /dev/null
	cmake --build build/fault-gen -j $(JOBS)
	$(call lay_cases,build/fault-gen/chwgen)

# ---- characterisation ----
# The kit cells are characterised the same way, as the reference of the comparison with the kit.
TIMED    := chw_inv_4 chw_buf_8
KIT_REF  := sg13g2_inv_4 sg13g2_buf_8
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# the STR stand-in and length study also take the line's receiver from its extraction
extract: cells
	signoff extract signoff/central.toml $(CENTRAL) $(KIT_REF) sg13g2_inv_1

char: extract
	$(PY) char/characterise.py --jobs $(JOBS) --cells $(TIMED) $(KIT_REF)
	$(PY) char/str_views.py --jobs $(JOBS)
	$(PY) char/liberty.py --cells $(CENTRAL) --central $(CENTRAL) --out build/lib
	$(PY) char/liberty.py --cells $(KIT_REF) --central $(KIT_REF) --out build/char/kit_reference
	$(PY) char/verilog.py --liberty build/lib/chw_typ_1p20V_25C.lib --out build/verilog

# the committed views, from the last characterisation
# The Liberty area is read from the committed LEF, so the LEF is refreshed before characterising.
views: lef
	$(MAKE) --no-print-directory char
	mkdir -p lib/central verilog
	cp build/lib/*.lib lib/
	cp build/lib/central/*.lib lib/central/
	cp build/verilog/*.v verilog/

# ---- own checks ----
pin-access: cells
	$(PY) checks/pin_access.py --header gen/include/sg13g2_template.hpp \
	  $(foreach c,$(CELLS),--gds build/gds/$(c).gds --lef build/lef/$(c).lef)

area: cells
	$(PY) checks/area.py --lef-dir lef --kit-lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

str-liberty: $(PY)
	$(PY) checks/str_liberty.py --lib lib/chw_typ_1p20V_25C.lib --corner tt --jobs $(JOBS)
	$(PY) checks/str_liberty.py --lib lib/chw_slow_1p08V_125C.lib --corner ss --jobs $(JOBS)

char-tests: $(PY)
	$(PY) -m pytest -q -m characterisation tests

hand-checks: $(PY)
	$(PY) checks/hand_checks.py --lib-tt lib/chw_typ_1p20V_25C.lib --lib-ss lib/chw_slow_1p08V_125C.lib \
	  --netlists build/extracted

kit-compare: $(PY)
	$(PY) checks/kit_compare.py --lib-tt lib/chw_typ_1p20V_25C.lib --lib-ss lib/chw_slow_1p08V_125C.lib \
	  --kit-tt build/char/kit_reference/chw_typ_1p20V_25C.lib --kit-ss build/char/kit_reference/chw_slow_1p08V_125C.lib \
	  --markdown
	$(PY) checks/kit_compare.py --lib-tt lib/chw_typ_1p20V_25C.lib --lib-ss lib/chw_slow_1p08V_125C.lib \
	  --kit-tt $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib --kit-ss $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib \
	  --markdown

# the rlimit of every stage of the built solves; no tie-break may cost more than its width search
stage-counts: $(PY)
	$(PY) checks/stage_counts.py build/solve build/cases/solve

checks: pin-access area stage-counts

# ---- central routed block ----
# One run folder, emptied first; the line is checked on Metal3 and the tracks against the header.
BLOCK_WORK    := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/chw_central/base
BLOCK_LOGS    := $(BLOCK_WORK)/logs/ihp-sg13g2/chw_central/base
BLOCK_FLOW     = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath block/config.mk) \
                 NUM_CORES=$(JOBS) finish

block: cells $(PY)
	rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	@start=$$(date +%s); \
	$(BLOCK_FLOW) WORK_HOME=$(abspath $(BLOCK_WORK)) > $(BLOCK_WORK)/flow.log 2>&1 \
	  || { tail -40 $(BLOCK_WORK)/flow.log; echo "block: the flow failed (build/block/flow.log)"; exit 1; }; \
	echo "block: flow took $$(( $$(date +%s) - start )) s on $(JOBS) cores, in the 1200 s of the central block and its sign-off"
	@grep -h 'optimization iteration\|Number of violations' $(BLOCK_LOGS)/5_2_route.log | sed 's/^/block: /'
	openroad -python -no_init -exit block/dump_block.py $(BLOCK_RESULTS)/6_final.odb $(BLOCK_WORK)/dump.json \
	  --net line > $(BLOCK_WORK)/dump.log 2>&1 \
	  || { cat $(BLOCK_WORK)/dump.log; exit 1; }
	$(PY) checks/block_tracks.py $(BLOCK_WORK)/dump.json --header gen/include/sg13g2_template.hpp
	$(PY) checks/block_line.py $(BLOCK_WORK)/dump.json --header gen/include/sg13g2_template.hpp \
	  --driver u_drv/Y --receiver u_rcv/A --tap u_str1/A --min-um 200 --spef $(BLOCK_RESULTS)/6_final.spef

# the same block on the platform's stock tracks, for comparison only (not in CI)
block-stock: cells
	rm -rf build/block-stock && mkdir -p build/block-stock
	@start=$$(date +%s); \
	$(BLOCK_FLOW) WORK_HOME=$(abspath build/block-stock) MAKE_TRACKS= > build/block-stock/flow.log 2>&1 \
	  || { tail -40 build/block-stock/flow.log; exit 1; }; \
	echo "block-stock: flow took $$(( $$(date +%s) - start )) s on $(JOBS) cores"

# ---- sign-off ----
signoff: cells checks block central-signoff

central-signoff:
	signoff run signoff/central.toml

# ---- tests ----
STAGE := tools/stage.sh

test-python: $(PY) cells
	$(PY) -m pytest -q -m "not crosscheck and not characterisation" tests

cross-check: $(PY)
	$(PY) -m pytest -q -m crosscheck tests

test:
	$(STAGE) "installs and chwgen build" 6 $(MAKE) --no-print-directory venv chwgen header-check ladder-check
	$(STAGE) "solving the central cells" 5 $(MAKE) --no-print-directory cells chwgen-cases
	$(STAGE) "characterisation" 7 $(MAKE) --no-print-directory char str-liberty kit-compare hand-checks char-tests
	$(STAGE) "unit tests and own checks" 2 $(MAKE) --no-print-directory test-python checks
	$(STAGE) "solver cross-check" 4 $(MAKE) --no-print-directory cross-check
	$(STAGE) "solver cases, drawn checks" 4 signoff run signoff/cases.toml --only drc,lvs,lef,faults
	$(STAGE) "central block and its sign-off" 20 $(MAKE) --no-print-directory block central-signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
