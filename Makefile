# lerset_sensor: the project's commands. `signoff` (a tool this project needs, installed on the
# machine) is the sign-off; only its last line SIGNOFF PASS is signed off.
PYTHON ?= python3
CONFIG := signoff/lerset.toml

.PHONY: setup main test signoff pending clean layout layout-png

# Python packages the measurements and tests import; fails clearly where a tool or the kit is missing.
setup:
	@for t in ngspice signoff $(PYTHON); do command -v $$t >/dev/null || { echo "setup: $$t is missing from PATH"; exit 1; }; done
	@test -d "$${PDK_ROOT:?setup: PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/models" || { echo "setup: the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# The main job: the whole circuit at the typical corner, a 30 mV strike on the -35 dBm tone;
# prints the voted flag's delay (flag_delay_ns) and the strike figures.
main:
	signoff sim $(CONFIG) strike --corner tt --samples 0

# The project's tests (measurement code and netlist structure).
test:
	$(PYTHON) -m pytest -q tests

# Every check, every bench at every corner; ends with the verdict line.
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# det_core's GDS from its Magic script, with EXTBlock added over the rppd bodies.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	mkdir -p build/layout
	rm -f build/layout/det_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/det_core.tcl > build/layout/magic.log 2>&1 </dev/null
	test -s build/layout/det_core.gds
	$${PYTHON_EXE:-python3} layout/fix_rppd.py build/layout/det_core.gds

# A small picture of the layout for the documents.
layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/det_core.gds doc/det_core_layout.png

clean:
	rm -rf build
