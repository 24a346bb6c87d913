# apf: tunable first-order all-pass phase shifter, SKY130

PYTHON ?= python3
CONFIG := signoff/apf.toml
BENCHES := ac tran stab
export PYTHONPATH := $(CURDIR)/python
export OPENBLAS_NUM_THREADS := 1

.PHONY: all typical test unit rtl flow signoff pending layout model model-records datasheet-figures gmid review crossings flatness clean

# WHOLE CIRCUIT AT TYPICAL
# signoff sim exits non-zero on a missed row too, so its own table decides;
# a row that a bench left without a figure fails the target
all: typical

typical: build/typical/spec/table.md
	@cat $<
	@! grep -q "not measured" $< || { echo "make: a bench left a row without a figure, see build/typical.log"; exit 1; }

build/typical/spec/table.md: cells/*.spice $(BENCHES:%=benches/%.sp) benches/*.py build/layout/apf_core.gds build/model/apf.osdi
	@mkdir -p build
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j 3 --out build/typical > build/typical.log 2>&1 || true
	@test -f $@ || { cat build/typical.log; exit 1; }

# TESTS AND SIGN-OFF
test: unit rtl signoff pending

unit: model
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into its own log, printed in turn
# when it ends: the core's DRC, LVS and extraction run beside the whole
# circuit's benches, which leave cores idle while the faults run
signoff: layout model
	@mkdir -p build/signoff-logs; status=0; runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/signoff-logs/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; cat $${run#*:}; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# CONTROL LOGIC
# Yosys's abc hangs where TMPDIR is long and TERM unset, hence TMPDIR=/tmp
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/apf_ctrl.vvp rtl/apf_ctrl.sv
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang rtl/apf_ctrl.sv; synth -top apf_ctrl; check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_* t:\$$sr"

flow:
	$(PYTHON) benches/flow.py --work build/flow

# LAYOUT OF THE CORE
# Kit devices come from Magic's generators, one run each, into build/layout/devices
layout: build/layout/apf_core.gds

build/layout/apf_core.gds: layout/apf_core.py layout/device.tcl
	$(PYTHON) layout/apf_core.py

# VERILOG-A MODEL
model: build/model/apf.osdi

build/model/apf.osdi: model/apf.va
	@mkdir -p $(@D)
	openvaf model/apf.va -o $@

# RECORDS OUTSIDE CI
# The ac bench once a corner on the extracted core, and the noise at every
# code from the datasheet's own bench (review/datasheet.toml); the code table
# and the curves of the datasheet name the commit they were made from
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_SOURCE = ac bench, extracted core, commit $(shell git rev-parse --short HEAD)

datasheet-figures: build/layout/apf_core.gds
	@mkdir -p build/datasheet
	for corner in $(DATASHEET_CORNERS); do \
	  signoff sim $(CONFIG) ac --corner $$corner --samples 0 -j 1 --out build/datasheet/$$corner \
	    > build/datasheet/$$corner.log 2>&1 || true; \
	  signoff sim review/datasheet.toml noisecodes --corner $$corner --samples 0 -j 1 \
	    --out build/datasheet/noise_$$corner > build/datasheet/noise_$$corner.log 2>&1 || true; \
	done
	$(PYTHON) scripts/plot_codes.py build/datasheet/tt/spec/ac/tt doc/figures/code_sweep.png "code sweep at tt, $(DATASHEET_SOURCE)"
	$(PYTHON) scripts/datasheet_plots.py build/datasheet "$(DATASHEET_SOURCE)" --out doc

# The model records take the parameters that the model bench printed at tt
MODEL_RUN := build/model_tt/spec/model/tt

$(MODEL_RUN)/command.log: build/model/apf.osdi benches/model.py cells/*.spice benches/ac.sp build/layout/apf_core.gds
	@mkdir -p build
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model_tt > build/model_tt.log 2>&1 || true
	@test -f $@ || { cat build/model_tt.log; exit 1; }

model-records: $(MODEL_RUN)/command.log
	$(PYTHON) scripts/model_records.py $(MODEL_RUN)

doc/layout.png: build/layout/apf_core.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< apf_core $@ 5 150

gmid:
	$(PYTHON) -m apftools.gmid --out doc/gmid

review:
	@mkdir -p build/review
	signoff sim review/review.toml op dvsweep noisetable startvc --corner tt --schematic --samples 0 -j 2 --out build/review/tt
	signoff sim review/review.toml dvsweep --corner ss_cold --samples 0 --out build/review/ss_cold
	signoff sim review/review.toml dvsweep poles --corner ff_hot --samples 0 -j 2 --out build/review/ff_hot
	signoff sim review/review.toml mismatch --corner tt --samples 30 -j 4 --out build/review/mismatch || true
	$(PYTHON) review/tables.py build/review > build/review/tables.rst || (cat build/review/tables.rst; exit 1)
	@cat build/review/tables.rst

# CROSSINGS OF THE SPECIFICATION'S RANGES
# One run folder a corner, so that `make -j2 crossings` runs two at a time
CROSSINGS := ss_cold_rc_low ff_hot_1v71 ff_hot_rc_high sf fs tt_cold_1v71 tt_hot_1v71 \
  ss_1v71 ss_hot_1v71 ss_hot_1v89 tt_hot_1v89 ff_cold_1v71 ff_cold_1v89

crossings: $(CROSSINGS:%=build/crossings/%.log)
	$(PYTHON) review/crossings_table.py review/crossings.toml build/crossings doc/crossings.rst

build/crossings/%.log: cells/*.spice $(BENCHES:%=benches/%.sp) review/crossings.toml
	@mkdir -p $(@D)
	signoff sim review/crossings.toml $(BENCHES) --corner $* --samples 0 -j 3 --out build/crossings/$* > $@ 2>&1 || true

# FLATNESS AT EVERY CROSSING
# The ac bench at the 18 crossings of supply and temperature with tt, ss and
# ff on the extracted core; signoff's own table lands in build/flatness
flatness: build/layout/apf_core.gds build/model/apf.osdi
	signoff sim review/flatness.toml ac --samples 0 -j 3 --out build/flatness > build/flatness.log 2>&1 || true
	@cat build/flatness/spec/table.md

clean:
	rm -rf build
