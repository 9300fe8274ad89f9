# bohphaseloop

CONFIG := signoff/phaseloop.toml
BENCHES := cp_compliance cp_buffer bias_startup vco_noise pfd_rearm trim loop_start loop_word

.PHONY: all rtl test typ trim corners check clean

all: rtl

# The d_cosim top holds the logic without its two kit cells, which the benches
# simulate as transistors, so phase_control.sv and feedback_divider.sv are not
# in it. The Icarus tests in tests/rtl build the product modules themselves.
LOGIC_RTL := rtl/phase_counter.sv rtl/phase_channel.sv rtl/divider_ring.sv \
	rtl/phaseloop_logic.sv

# logic for d_cosim
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s phaseloop_logic -o build/rtl/phaseloop_logic.vvp $(LOGIC_RTL)

test: rtl
	python3 -m pytest -q -p no:cacheprovider tests
	sh tests/rtl/run.sh

# every bench at the typical corner, the whole loop among them
typ: rtl
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn core into build/layout, then DRC, LVS and extraction
.PHONY: draw layout
draw:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null

layout: draw
	signoff run signoff/core.toml --only drc,lvs,pex

trim:
	signoff sim $(CONFIG) trim --corner tt

# the whole sign-off run, then the crossings and the runs too long for CI, into doc/corners.md
corners: rtl
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	python3 scripts/corners.py

check: rtl test
	signoff run $(CONFIG) | tee build/signoff.log
	cat signoff/pending
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
