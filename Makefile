# Dalgem: targets for designers and CI. Sign-off is the `signoff` command (installed on the machine).
CONFIG   := signoff/dalgem.toml
BENCHES  := ac drift psrr startup hd3 noise power ibias cmfb window budget
PYTHON   ?= python3

.PHONY: test unit signoff pending typ bench clean

# The README's test command: measurement unit tests, the whole sign-off, then the open items.
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items (unmet or not built yet) =="
	@cat signoff/pending

# The filter at typical: every bench once at the typ corner, then the table of figures.
typ:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner typ || exit 1; done

# One bench at one corner while designing: make bench B=ac C=typ
bench:
	signoff sim $(CONFIG) $(B) --corner $(or $(C),typ)

clean:
	rm -rf build
