# bohphaseloop

CONFIG := signoff/phaseloop.toml
BENCHES := cp_compliance cp_buffer bias_startup vco_noise pfd_rearm trim model logic flow loop_start loop_word

.PHONY: all setup rtl model-rtl test draw layout typ trim model corners record check clean

all: rtl

# Python packages that the benches and tests import, where they are missing
setup:
	@python3 -c "import numpy, pytest" 2>/dev/null || \
		python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

# The d_cosim top holds the logic without its two kit cells, which the benches
# simulate as transistors, so phase_control.sv and feedback_divider.sv are not
# in it. The Icarus tests in tests/rtl build the product modules themselves.
LOGIC_RTL := rtl/phase_counter.sv rtl/phase_channel.sv rtl/divider_ring.sv \
	rtl/phaseloop_logic.sv

# logic for d_cosim, and the loop model
rtl: model-rtl
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s phaseloop_logic -o build/rtl/phaseloop_logic.vvp $(LOGIC_RTL)

test: setup rtl
	python3 -m pytest -q -p no:cacheprovider tests
	sh tests/rtl/run.sh

# The loop model runs the product logic with the two kit cells that end it,
# on the kit's functional models as in tests/rtl/run.sh.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL_RTL := rtl/phase_counter.sv rtl/phase_channel.sv rtl/phase_control.sv \
	rtl/divider_ring.sv rtl/feedback_divider.sv \
	model/settings.sv model/pfd.sv model/charge_pump.sv model/loop_filter.sv \
	model/vco.sv model/loop_model.sv

# real-number model of the loop
model-rtl:
	@mkdir -p build/model
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s loop_model -o build/model/loop_model.vvp \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(MODEL_RTL)

# every bench at the typical corner, the whole loop among them
typ: setup rtl draw
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn core into build/layout, and the pump's extraction that the
# macro's benches simulate, its parallel units merged
draw:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	python3 scripts/merge_parallel.py build/layout/charge_pump_flat.spice charge_pump build/layout/charge_pump.spice

# then its DRC, LVS and extraction
layout: draw
	signoff run signoff/core.toml --only drc,lvs,pex

trim: setup draw
	signoff sim $(CONFIG) trim --corner tt

# block tables and the loop model's rows at each corner
model: setup rtl draw
	@for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) model --corner $$corner || exit 1; done

# make check, then the crossings and the runs too long for CI into
# doc/corners.md, and the datasheet's plots, all from the one sign-off run
corners: check record

record: setup
	@python3 -c "import matplotlib" 2>/dev/null || \
		python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	python3 scripts/corners.py
	python3 scripts/datasheet_plots.py build/signoff/phaseloop doc
	$${PYTHON_EXE:-python3} layout/plot.py

# Both configurations side by side, with at most 8 simulators at once:
# loop_word's one job runs two.
check: rtl test draw
	@mkdir -p build
	signoff run -j 5 $(CONFIG) > build/signoff.log 2>&1 & macro=$$!; \
	signoff run -j 2 signoff/core.toml > build/core.log 2>&1; \
	wait $$macro; \
	cat build/core.log build/signoff.log
	python3 scripts/trim_span.py build/signoff/phaseloop/spec/values.csv
	cat signoff/pending
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
