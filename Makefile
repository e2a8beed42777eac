PYTHON ?= python3
CONFIG := signoff/cspump.toml
CORNER ?= tt

# the input that each bench's rows use
AT_settle := vdd=0.30
AT_wakeup := vdd=0.30
AT_start := vdd=0.30
AT_effic := vdd=0.35
AT_offleak := vdd=0.35
AT_ctrlpow := vdd=0.35
AT := $(AT_$(MAKECMDGOALS))

BENCHES := settle effic start offleak ctrlpow wakeup detector ramp rampslow detstep ring pump devices

.PHONY: sim test pytest signoff devices-table $(BENCHES)

sim:
	signoff sim $(CONFIG) wakeup --corner tt --at vdd=0.30

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(AT),--at $(AT))

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

devices-table:
	$(PYTHON) scripts/device_table.py

# pump core layout, drawn by its Magic script into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png
layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ccvd_pump.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s build/layout/ccvd_pump.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py
