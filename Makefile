# Dalgem: targets for designers and CI. Sign-off is the `signoff` command (installed on the machine).
CONFIG   := signoff/dalgem.toml
BENCHES  := ac drift psrr startup hd3 noise power ibias cmfb window budget
PYTHON   ?= python3

.PHONY: test unit signoff pending typ bench clean table plots case1

# The README's test command: measurement unit tests, the whole sign-off, then the open items.
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items (unmet or not built yet) =="
	@cat signoff/pending

# The filter at typical: every bench at the typ corner (the rows' supplies, temperatures and the
# mismatch samples there), then the table of figures that signoff leaves.
typ:
	signoff sim $(CONFIG) $(BENCHES) --corner typ --out build/typ
	@cat build/typ/spec/table.md

# One bench at one corner while designing: make bench B=ac C=typ
bench:
	signoff sim $(CONFIG) $(B) --corner $(or $(C),typ)

clean:
	rm -rf build

# The README's table of results and the datasheet's plots, from the last `make signoff` run.
# Generated files: docs/response.png and docs/drift.png (by tools/plots.py), the README table
# (by tools/results_table.py, pasted by hand with the run named).
table:
	$(PYTHON) tools/results_table.py

plots:
	$(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) tools/plots.py

# Second review of the plan, case 1: the plan's vcm_gen against the project's (plain ngspice, typ).
CASE1 := tests/cases/vcm_gen_case1
case1:
	@mkdir -p build/case1 && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/case1/
	@cp $(CASE1)/*.sp build/case1/
	@cd build/case1 && PDK=ihp-sg13g2 ngspice -b plan_vcm_gen.sp 2>&1 | grep '^plan'
	@cp cells/vcm_gen.sp build/case1/vcm_gen_under_test.sp
	@cd build/case1 && PDK=ihp-sg13g2 ngspice -b project_vcm_gen.sp 2>&1 | grep '^project'
	@sed 's/^xpo VCM PD VDD VDD sg13_lv_pmos w=8u /xpo VCM PD VDD VDD sg13_lv_pmos w=8.24u /' cells/vcm_gen.sp > build/case1/vcm_gen_under_test.sp
	@grep -q 'w=8.24u' build/case1/vcm_gen_under_test.sp || { echo "case1: the mirror device was not found"; exit 1; }
	@cd build/case1 && PDK=ihp-sg13g2 ngspice -b project_vcm_gen.sp 2>&1 | grep 'at 1.2 V' | sed 's/at 1.2 V/with the mirror 3% wide/'
