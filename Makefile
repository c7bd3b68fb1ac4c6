# lerset_sensor: the project's commands. `signoff` (a tool this project needs, installed on the
# machine) is the sign-off; only its last line SIGNOFF PASS is signed off.
PYTHON ?= python3
CONFIG := signoff/lerset.toml

.PHONY: setup main test signoff pending layout layout-png rules crossings curves plots clean

# Python packages the measurements and tests import; fails clearly where a tool or the kit is missing.
setup:
	@for t in ngspice signoff $(PYTHON); do command -v $$t >/dev/null || { echo "setup: $$t is missing from PATH"; exit 1; }; done
	@test -d "$${PDK_ROOT:?setup: PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/models" || { echo "setup: the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# The main job: the whole circuit at the typical corner, a 30 mV strike on the -35 dBm tone;
# prints the voted flag's delay (flag_delay_ns) and the strike figures.
main: layout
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

# The project's own measurement of LU.b and the wide-line space rules on the drawn core
# (after make layout); both run, and either failing fails the target.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
DET_CORE_GDS := build/layout/det_core.gds

rules:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "rules: PYTHON_EXE (the Python with the klayout module) is not set"; exit 1; }
	@test -f $(DET_CORE_GDS) || { echo "rules: $(DET_CORE_GDS) is missing (make layout builds it)"; exit 1; }
	@status=0; \
	$(KLAYOUT_PYTHON) tools/ihp_rules.py lub $(DET_CORE_GDS) --top det_core || status=1; \
	$(KLAYOUT_PYTHON) tools/ihp_rules.py spacing $(DET_CORE_GDS) --top det_core || status=1; \
	exit $$status

# Each block's shortest bench at the corner crossings, and the two mismatch runs, outside CI;
# writes doc/crossings.md. A partial run names its benches and corners, e.g.
# make crossings CROSS_BENCHES=cw CROSS_CORNERS=ff_wcs_hot (rows with samples are left out).
CROSS_CONFIG := crossings/crossings.toml
CROSS_BENCHES ?= thr_dc cmp_step logic_cells cw s11 strike quiet
CROSS_CORNERS ?=
CROSS_JOBS ?= 2
CROSS_SIM = signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) -j $(CROSS_JOBS) --out build/crossings$(if $(CROSS_CORNERS), --corner $(CROSS_CORNERS) --samples 0)
comma := ,
space := $(subst ,, )

# signoff sim exits 1 on a missed row, which the table records; tools/crossings.py fails on a
# run that gave no value.
crossings:
	@mkdir -p build
	@start=$$(date +%s); \
	$(CROSS_SIM) 2>&1 | tee build/crossings.log; \
	wall=$$(( $$(date +%s) - start )); \
	$(PYTHON) tools/crossings.py --config $(CROSS_CONFIG) --values build/crossings/spec/values.csv \
	  --log build/crossings.log --commit "$$(git describe --always --dirty)" \
	  --date "$$(date -u '+%Y-%m-%d %H:%M UTC')" --command "$(CROSS_SIM)" --wall "$$wall s" \
	  --benches $(subst $(space),$(comma),$(strip $(CROSS_BENCHES))) $(if $(CROSS_CORNERS),--corners $(CROSS_CORNERS)) \
	  --out doc/crossings.md

# The datasheet's curves from transistor runs (det_core extracted) into build/curves, recorded
# as CSV files in doc/curves: flag delay over the eight strike phases and S11 over 1.5-3 GHz at
# the five corners, and the 40-sample offset at tt. Every case is written, one without a value
# as a failure; a failed case or an unreadable run fails the target after all three are written.
CURVE_CORNERS := tt,slow_cold,fast_hot,slow_hot,fast_cold
CURVE_CONFIG := curves/curves.toml
CURVE_JOBS ?= 2
PHASE_SIM = signoff sim $(CONFIG) strike_phase --corner $(CURVE_CORNERS) --samples 0 -j $(CURVE_JOBS) --out build/curves/phase
S11_SIM = signoff sim $(CURVE_CONFIG) s11_sweep --corner $(CURVE_CORNERS) --samples 0 -j $(CURVE_JOBS) --out build/curves/s11
OFFSET_SIM = signoff sim $(CURVE_CONFIG) offset --corner tt --samples 40 -j $(CURVE_JOBS) --out build/curves/offset
CURVE_RUN = --commit "$$(git describe --always --dirty)" --date "$$(date -u '+%Y-%m-%d %H:%M UTC')"

# signoff sim exits 1 on a missed row, which the CSV records; its output folders are emptied
# first so that a run that stops early leaves no older values behind.
curves: layout
	@mkdir -p build/curves
	@start=$$(date +%s); status=0; \
	rm -rf build/curves/phase; \
	$(PHASE_SIM) 2>&1 | tee build/curves/phase.log; \
	$(PYTHON) tools/curves.py phase --values build/curves/phase/spec/values.csv \
	  --log build/curves/phase.log --config $(CONFIG) --corners $(CURVE_CORNERS) \
	  --runs build/curves/phase/spec/strike_phase $(CURVE_RUN) --command "$(PHASE_SIM)" \
	  --out doc/curves/flag_delay_phase.csv || status=1; \
	rm -rf build/curves/s11; \
	$(S11_SIM) 2>&1 | tee build/curves/s11.log; \
	$(PYTHON) tools/curves.py s11 --corners $(CURVE_CORNERS) \
	  --runs build/curves/s11/spec/s11_sweep $(CURVE_RUN) --command "$(S11_SIM)" \
	  --out doc/curves/s11.csv || status=1; \
	rm -rf build/curves/offset; \
	$(OFFSET_SIM) 2>&1 | tee build/curves/offset.log; \
	$(PYTHON) tools/curves.py offset --values build/curves/offset/spec/values.csv \
	  --log build/curves/offset.log --corner tt --samples 40 \
	  --runs build/curves/offset/spec/offset $(CURVE_RUN) --command "$(OFFSET_SIM)" \
	  --out doc/curves/offset.csv || status=1; \
	echo "curves: wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# The PNG curves in doc/ from the committed CSV files alone, each under 150 kB, and the size of
# the layout picture. responsivity_power and responsivity_amplitude join PLOTS once the model's
# doc/curves/responsivity.csv is recorded.
PLOTS ?= flag_delay_phase s11 offset_hist
plots:
	$(PYTHON) tools/datasheet_plots.py --curves doc/curves --out doc $(PLOTS) \
	  --check-size doc/det_core_layout.png

clean:
	rm -rf build
