# apf: tunable first-order all-pass phase shifter, SKY130

PYTHON ?= python3
CONFIG := signoff/apf.toml
BENCHES := ac tran stab
export PYTHONPATH := $(CURDIR)/python
export OPENBLAS_NUM_THREADS := 1

.PHONY: all typical test unit signoff pending plot gmid review clean

# WHOLE CIRCUIT AT TYPICAL
all: typical

typical: $(BENCHES:%=build/typical/%.log)
	@$(PYTHON) scripts/results.py $(BENCHES) -- $(BENCHES:%=build/signoff/apf.sim.%/spec/values.csv)

# signoff sim exits non-zero on a missed row too; results.py fails instead
# when a bench left a row without a figure
build/typical/%.log: cells/*.spice benches/%.sp
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $* --corner tt --samples 0 > $@ 2>&1 || true

# TESTS AND SIGN-OFF
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# RECORDS OUTSIDE CI
plot: build/typical/ac.log
	$(PYTHON) scripts/plot_codes.py build/signoff/apf.sim.ac/spec/ac/tt doc/figures/code_sweep.png

gmid:
	$(PYTHON) -m apftools.gmid --out doc/gmid

review:
	@mkdir -p build/review
	signoff sim review/review.toml op dvsweep noisetable startvc --corner tt --schematic --samples 0 -j 2 --out build/review/tt
	signoff sim review/review.toml dvsweep --corner ss_cold --samples 0 --out build/review/ss_cold
	signoff sim review/review.toml dvsweep --corner ff_hot --samples 0 --out build/review/ff_hot
	$(PYTHON) review/tables.py build/review > build/review/tables.rst || (cat build/review/tables.rst; exit 1)
	@cat build/review/tables.rst

clean:
	rm -rf build
