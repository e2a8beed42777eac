PYTHON ?= python3
CONFIG := signoff/cspump.toml
CORNER ?= tt

# the input that each bench's rows use
AT_settle := vdd=0.30
AT_wakeup := vdd=0.30
AT_start := vdd=0.30
AT_effic := vdd=0.35
AT_effload := vdd=0.35 --at load=50e-9,80e-9
AT_offleak := vdd=0.35
AT_ctrlpow := vdd=0.35
AT_handback := vdd=0.30
AT_stress := vdd=0.38

BENCHES := settle effic effload start offleak ctrlpow handback stress wakeup detector detector_rate ramp rampslow detstep fall ring ringrun pump devices

.PHONY: sim test pytest signoff devices-table loss crossings $(BENCHES)

sim:
	signoff sim $(CONFIG) wakeup --corner tt --at vdd=0.30

# AT on the command line overrides every goal's own input
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(or $(AT),$(AT_$@)),--at $(or $(AT),$(AT_$@)))

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run side by side, the drawn core on one core; either one's failure
# fails the target
signoff: layout
	signoff run signoff/ccvd_pump.toml -j 1 > build/ccvd_pump.signoff.log 2>&1 & core=$$!; \
	status=0; \
	signoff run $(CONFIG) -j 8 || status=1; \
	wait $$core || status=1; \
	cat build/ccvd_pump.signoff.log; \
	exit $$status

devices-table:
	$(PYTHON) scripts/device_table.py

# loss budget of the blocks with vstore held, clock stopped and running; not part of sign-off
LOSS := build/loss
LOSS_SIM := signoff sim benches/loss.toml loss --schematic -j 2 --at stopped=0,1

loss:
	$(PYTHON) scripts/loss.py probes benches/loss_blocks.sp xpump $(LOSS)
	$(LOSS_SIM) --corner tt --out $(LOSS)/tt27
	$(LOSS_SIM) --corner slow --out $(LOSS)/ss0
	$(LOSS_SIM) --corner slow --at temp=70 --at vdd=0.35 --out $(LOSS)/ss70
	$(LOSS_SIM) --corner fast --at vdd=0.30,0.35 --out $(LOSS)/ff70
	$(PYTHON) scripts/loss.py table $(LOSS)

# each block's shortest bench at the crossed corners of signoff/crossings.toml; not part of sign-off
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high

crossings: layout
	signoff sim signoff/crossings.toml ring pump detstep --corner $(CROSSINGS) -j 4 --out build/crossings > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log; exit $$status

# pump core layout, drawn by its Magic script into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png
# magic reads any .mag left in build/layout in place of the generated cells, so start empty
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccvd_pump.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s build/layout/ccvd_pump.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py
