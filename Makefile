# ==============================================================================
# Makefile  build, typical benches and sign-off of BURCA
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/burca.toml
UNITS   := signoff/burca_units.toml
BENCHES := linearity transfer compliance ripple step noise idle stability startup input model pdcurrent powerdown upset framewake \
           startup_slow startup_forced
LOGIC   := build/logic/burca_logic.spice

export TMPDIR ?= /tmp

.PHONY: all build generated sim check test clean

all: sim

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
DRAWN   := burca_units burca_steer burca_rgc burca_vbias burca_refmirror burca_pdctl
BLOCKS  := $(filter-out burca_units,$(DRAWN))

build: $(LOGIC) build/gmid/tables.md generated $(DRAWN:%=build/gds/%.gds)

$(LOGIC): rtl/burca_logic.sv scripts/synth_logic.tcl scripts/logic_to_spice.py
	yosys -q -c scripts/synth_logic.tcl
	$(PYTHON) scripts/logic_to_spice.py build/logic/burca_logic.json $@

build/gmid/tables.md: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

build/gds/burca_units.gds: scripts/draw_units.py
	$(PYTHON) scripts/draw_units.py $@

build/gds/burca_vbias.gds: scripts/draw_burca_rgc.py

build/gds/%.gds: scripts/draw_%.py
	$(PYTHON) scripts/draw_$*.py $@

# Committed netlists and code tables must equal what their generators write.
generated:
	mkdir -p build/generated/include
	$(PYTHON) scripts/gen_units.py build/generated/burca_units.spice
	cmp build/generated/burca_units.spice spice/burca_units.spice
	cd build/generated && $(PYTHON) ../../scripts/gen_codes.py --out include
	for file in build/generated/include/*; do cmp $$file benches/include/$$(basename $$file) || exit 1; done
	$(PYTHON) scripts/gen_sigma.py build/generated/sigma.sp
	cmp build/generated/sigma.sp benches/model/sigma.sp

# ------------------------------------------------------------------------------
# Typical-corner benches and sign-off
# ------------------------------------------------------------------------------
sim: build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

check: build test
	signoff run $(CONFIG)
	signoff run $(UNITS)
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Logic layout (the flow bench runs the same script)
# ------------------------------------------------------------------------------
.PHONY: flow
flow:
	scripts/flow.sh

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Long records and datasheet, outside CI
# ------------------------------------------------------------------------------
# The model bench at three fixed seeds a corner gives the parameters, and the
# model draws 2000 mismatch samples a corner from them.
RECORDS := build/records
DRAWS   := 2000

.PHONY: records datasheet frame pulses
records: build
	rm -rf $(RECORDS)
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 3 --out $(RECORDS)/$$corner || exit 1; \
	    cp -r $(RECORDS)/$$corner/spec/model/$${corner}_sample_* $(RECORDS)/ || exit 1; \
	done
	$(PYTHON) -m burca.records $(RECORDS) --draws $(DRAWS) --seed 1 --out doc/records/model.md

# Record benches of records/frame.toml, each at the three corners, one log a corner
define record_runs
	rm -rf build/$(1)
	for corner in tt ss_cold ff_hot; do \
	    signoff sim records/frame.toml $(1) --corner $$corner --out build/$(1)/$$corner > build/$(1)-$$corner.log || exit 1; \
	done
endef

# A 40 ms sleep with the reference source off; writes the held levels that the
# framewake bench starts from.
frame: build
	$(call record_runs,frame)
	$(PYTHON) scripts/frame_record.py build/frame-tt.log build/frame-ss_cold.log build/frame-ff_hot.log

# pd pulses of 3 to 24 ns: dropped, or a whole entry and wake.
pulses: build
	$(call record_runs,pulses)
	$(PYTHON) scripts/pulse_record.py build/pulses-tt.log build/pulses-ss_cold.log build/pulses-ff_hot.log

# Reads the last `make check` run, the records and the flow run.
datasheet:
	$(PYTHON) scripts/datasheet.py
