# =====================================================================================================
# Makefile  --  Dalgem build, sign-off and design runs
# =====================================================================================================
CONFIG     := signoff/dalgem.toml
CONFIG4    := signoff/dalgem4.toml
CORE       := signoff/cgm_ref.toml
BLOCKS     := signoff/gm_cell.toml signoff/biquad.toml signoff/cm_sense.toml signoff/cm_amp.toml \
              signoff/vcm_gen.toml signoff/biquad_a.toml signoff/biquad_b.toml
CROSS      := tools/crossings.toml
MATCH      := tools/matching.toml
BENCHES    := ac drift psrr startup hd3 noise power ibias cmfb window model trim budget trimload \
              trim_logic trim_flow
CROSSINGS  := x_ff_bcs_hot_lv x_ss_bcs_cold x_ss_wcs_hot x_ff_wcs_cold x_ff_wcs_hot \
              x_sf_hot x_sf_cold x_fs_hot x_fs_cold
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
GDS        := build/layout/cgm_ref.gds
export PYTHON_EXE

.PHONY: test unit layout logic signoff pending typ bench clean table plots png logic-png case1
.PHONY: crossings matching

# --- the README's test command -----------------------------------------------------------------------
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# --- drawn blocks (GDS under build/, never committed); the biquads place the drawn gm_cell ----------
layout:
	@PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON) layout/cgm_ref.py $(GDS)
	$(PYTHON) layout/gm_cell.py build/layout/gm_cell.gds
	$(PYTHON) layout/biquad.py build/layout/biquad.gds
	$(PYTHON) layout/biquad.py build/layout/biquad_a.gds biquad_a
	$(PYTHON) layout/biquad.py build/layout/biquad_b.gds biquad_b
	$(PYTHON) layout/cm_sense.py build/layout/cm_sense.gds
	$(PYTHON) layout/cm_amp.py build/layout/cm_amp.gds
	$(PYTHON) layout/vcm_gen.py build/layout/vcm_gen.gds

# --- trim register: stock flow, slack, SPICE (build/logic, never committed) --------------------------
TRIM_SP    := build/logic/dalgem_trim.sp
TRIM_GDS   := build/logic/results/ihp-sg13g2/dalgem_trim/base/6_final.gds

logic:
	bash flow/logic.sh

$(TRIM_SP):
	bash flow/logic.sh

$(TRIM_GDS): $(TRIM_SP)

# --- sign-off: the drawn blocks, then both filters with them extracted and the register built -------
signoff: layout logic
	signoff run $(CORE)
	@for c in $(BLOCKS); do signoff run $$c || exit 1; done
	signoff run $(CONFIG)
	signoff run $(CONFIG4)

pending:
	@echo "== signoff/pending: open items (unmet or not built yet) =="
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

# --- design runs -------------------------------------------------------------------------------------
typ: layout $(TRIM_SP)
	signoff sim $(CONFIG) $(BENCHES) --corner typ --out build/typ
	@cat build/typ/spec/table.md

bench: layout $(TRIM_SP)
	signoff sim $(CONFIG) $(B) --corner $(or $(C),typ)

# Crossings between the locked corners, outside CI; the review's table from their figures.
# A missed row exits non-zero (cutoff always misses off typical), so the table judges each log.
crossings: layout $(TRIM_SP)
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do \
	  signoff sim $(CROSS) ac drift window cmfb startup hd3 --corner $$c --out build/crossings/$$c -j 3 \
	    > build/crossings/$$c.txt 2>&1; echo "exit $$?" >> build/crossings/$$c.txt; done
	$(PYTHON) tools/crossings_table.py build/crossings

# I and Q pair: two channels on one bias core and trim word, 30 mismatch samples at typ, outside CI.
matching: layout $(TRIM_SP)
	signoff sim $(MATCH) iq --corner typ --samples 30 --out build/matching -j 2 > build/matching.txt 2>&1 || \
	  { tail -20 build/matching.txt; exit 1; }
	$(PYTHON) tools/matching.py build/matching

clean:
	rm -rf build

# --- generated documents (generators named in each file) ---------------------------------------------
table:
	$(PYTHON) tools/results_table.py

plots:
	$(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) tools/plots.py

png: layout
	$(PYTHON_EXE) layout/render.py $(GDS) doc/cgm_ref_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/gm_cell.gds doc/gm_cell_layout.png 600 700
	$(PYTHON_EXE) layout/render.py build/layout/biquad.gds doc/biquad_layout.png 900 820
	$(PYTHON_EXE) layout/render.py build/layout/biquad_a.gds doc/biquad_a_layout.png 860 900
	$(PYTHON_EXE) layout/render.py build/layout/biquad_b.gds doc/biquad_b_layout.png 900 780
	$(PYTHON_EXE) layout/render.py build/layout/cm_sense.gds doc/cm_sense_layout.png 500 800
	$(PYTHON_EXE) layout/render.py build/layout/cm_amp.gds doc/cm_amp_layout.png 600 600
	$(PYTHON_EXE) layout/render.py build/layout/vcm_gen.gds doc/vcm_gen_layout.png 900 600

logic-png: $(TRIM_GDS)
	$(PYTHON_EXE) layout/render.py $(TRIM_GDS) doc/trim_layout.png 700 700

# --- second review of the plan, case 1: the plan's vcm_gen against the project's ---------------------
CASE1 := tests/cases/vcm_gen_case1
case1:
	@mkdir -p build/case1 && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/case1/
	@cp $(CASE1)/*.sp build/case1/
	@cd build/case1 && PDK=ihp-sg13g2 ngspice -b plan_vcm_gen.sp 2>&1 | grep '^plan'
	@cp cells/vcm_gen.sp build/case1/vcm_gen_under_test.sp
	@cd build/case1 && PDK=ihp-sg13g2 ngspice -b project_vcm_gen.sp 2>&1 | grep '^project'
	@sed 's/^xpo  VCM    PD    VDD     VDD   sg13_lv_pmos  w=8u /xpo  VCM    PD    VDD     VDD   sg13_lv_pmos  w=8.24u/' cells/vcm_gen.sp > build/case1/vcm_gen_under_test.sp
	@grep -q 'w=8.24u' build/case1/vcm_gen_under_test.sp || { echo "case1: the mirror device was not found"; exit 1; }
	@cd build/case1 && PDK=ihp-sg13g2 ngspice -b project_vcm_gen.sp 2>&1 | grep 'at 1.2 V' | sed 's/at 1.2 V/with the mirror 3% wide/'
