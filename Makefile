# lerset_sensor: the project's commands. `signoff` (a tool this project needs, installed on the
# machine) is the sign-off; only its last line SIGNOFF PASS is signed off.
PYTHON ?= python3
CONFIG := signoff/lerset.toml

.PHONY: setup main test signoff pending layout layout-png rules crossings corners mismatch-map logic flow model responsivity curves plots qcrit clean

# Python packages the measurements and tests import; fails clearly where a tool or the kit is missing.
setup:
	@for t in ngspice signoff $(PYTHON); do command -v $$t >/dev/null || { echo "setup: $$t is missing from PATH"; exit 1; }; done
	@test -d "$${PDK_ROOT:?setup: PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/models" || { echo "setup: the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# The main job: the whole circuit at the typical corner, a 30 mV strike on the -35 dBm tone;
# prints the voted flag's delay (flag_delay_ns) and the strike figures.
main: layout flow
	signoff sim $(CONFIG) strike --corner tt --samples 0

# The project's tests (measurement code and netlist structure).
test:
	$(PYTHON) -m pytest -q tests

# Every check, every bench at every corner; ends with the verdict line.
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# The logic's RTL bench and Icarus reset test; prints failures and reset_unknowns.
logic:
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "logic: Icarus Verilog (iverilog, vvp) is missing from PATH"; exit 1; }
	$(PYTHON) tools/logic_bench.py

# The stock ORFS flow of the logic (build/flow), its slacks and violations, and its routed
# netlist as the kit-cell subcircuit that the benches simulate.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/lerset_logic/base
flow:
	flow/flow.sh
	$(PYTHON) tools/flow_report.py
	$(PYTHON) tools/gates_to_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef --out build/logic/lerset_logic.spice

# Each drawn block's GDS from its Magic script (layout/BLOCK.tcl writes build/layout/BLOCK.gds),
# with EXTBlock added over the rppd bodies of the blocks that have them.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BLOCKS := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
RPPD_BLOCKS := det_core thr_string cmp_bias
layout:
	mkdir -p build/layout
	@for b in $(LAYOUT_BLOCKS); do \
	  rm -f build/layout/$$b.gds; \
	  echo "magic layout/$$b.tcl > build/layout/$$b.magic.log"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$b.tcl > build/layout/$$b.magic.log 2>&1 </dev/null; \
	  test -s build/layout/$$b.gds || { echo "layout: layout/$$b.tcl wrote no build/layout/$$b.gds (build/layout/$$b.magic.log)"; exit 1; }; \
	  case " $(RPPD_BLOCKS) " in *" $$b "*) $${PYTHON_EXE:-python3} layout/fix_rppd.py build/layout/$$b.gds || exit 1;; esac; \
	done

# A small picture of each drawn block for the documents.
layout-png: layout
	@for b in $(LAYOUT_BLOCKS); do \
	  $${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/$$b.gds doc/$${b}_layout.png || exit 1; \
	done

# The project's own measurement of LU.b and the wide-line space rules on each drawn block
# (after make layout); every block is measured, and any one failing fails the target.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

rules:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "rules: PYTHON_EXE (the Python with the klayout module) is not set"; exit 1; }
	@status=0; \
	for b in $(LAYOUT_BLOCKS); do \
	  gds=build/layout/$$b.gds; \
	  test -f $$gds || { echo "rules: $$gds is missing (make layout builds it)"; status=1; continue; }; \
	  $(KLAYOUT_PYTHON) tools/ihp_rules.py lub $$gds --top $$b || status=1; \
	  $(KLAYOUT_PYTHON) tools/ihp_rules.py spacing $$gds --top $$b || status=1; \
	done; \
	exit $$status

# Each block's shortest bench at the corner crossings, and the quiet mismatch runs at both cold corners,
# outside CI; writes doc/crossings.md. A partial run names its benches and corners, e.g.
# make crossings CROSS_BENCHES=cw CROSS_CORNERS=ff_wcs_hot (rows with samples are left out).
CROSS_CONFIG := crossings/crossings.toml
CROSS_BENCHES ?= thr_dc cmp_step logic_cells cw s11 strike quiet quiet_cold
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

# The project rows that CI runs at their deciding corners only (signoff/lerset.toml, reasons
# "CI time"), at all five corners, and tap_quiet at slow_cold; outside CI. Logs and values in
# build/corners.
CORNER_BENCHES ?= power_on ref_hit base_hit tap_hit bias_strike vstep icmp_strike \
  strike_map1 strike_map2 strike_map3 strike_map4 strike_map5 strike_map6
CORNER_JOBS ?= 2
# signoff sim exits 1 on a missed row: the listed rows ref_hit_recovery and base_hit_qcrit miss.
corners:
	@mkdir -p build
	signoff sim signoff/lerset.toml $(CORNER_BENCHES) -j $(CORNER_JOBS) --out build/corners/five \
	  --corner tt,slow_cold,fast_hot,slow_hot,fast_cold --samples 0 > build/corners.log 2>&1; s1=$$?; \
	signoff sim signoff/lerset.toml tap_quiet -j $(CORNER_JOBS) --out build/corners/tap_quiet \
	  --corner slow_cold >> build/corners.log 2>&1; s2=$$?; \
	cat build/corners.log; [ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]

# The strike map's sample decks (strike_map_mc1..4, 10 samples at fast_cold), outside CI.
mismatch-map:
	@mkdir -p build
	signoff sim crossings/mismatch_map.toml strike_map_mc1 strike_map_mc2 strike_map_mc3 \
	  strike_map_mc4 -j $(CORNER_JOBS) --out build/mismatch_map > build/mismatch_map.log 2>&1; \
	s=$$?; cat build/mismatch_map.log; exit $$s

# The path model, compiled by OpenVAF for ngspice's OSDI.
OPENVAF ?= openvaf
model: build/model/det_path.osdi

build/model/det_path.osdi: model/det_path.va
	@command -v $(OPENVAF) >/dev/null || { echo "model: $(OPENVAF) is missing from PATH (OpenVAF compiles model/det_path.va)"; exit 1; }
	mkdir -p build/model
	$(OPENVAF) model/det_path.va -o $@

# The model's responsivity at the five corners: the model bench gives each corner's parameters,
# then the sweeps run on the model alone; writes doc/curves/responsivity.csv.
RESP_CORNERS := tt,slow_cold,fast_hot,slow_hot,fast_cold
RESP_SIM = signoff sim $(CONFIG) model --corner $(RESP_CORNERS) --samples 0 -j 2 --out build/resp

# signoff sim exits 1 on a missed row, so its status is not taken; the sweep reads the .model
# cards that each corner's run wrote (the folder is emptied first, so no card is stale), and
# fails where one is missing.
responsivity: model layout
	rm -rf build/resp
	$(RESP_SIM) 2>&1 | tee build/resp.log
	$(PYTHON) tools/responsivity.py --runs build/resp/spec/model --corners $(RESP_CORNERS) \
	  --osdi build/model/det_path.osdi --work build/resp/sweeps \
	  --commit "$$(git describe --always --dirty)" --command "make responsivity ($(RESP_SIM))" \
	  --out doc/curves/responsivity.csv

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
CURVE_RUN = --commit "$$commit" --date "$$(date -u '+%Y-%m-%d %H:%M UTC')"

# signoff sim exits 1 on a missed row, which the CSV records; its output folders are emptied
# first so that a run that stops early leaves no older values behind. The commit is read once,
# before the first CSV is written, so the later runs don't read the tree as changed.
curves: layout flow
	@mkdir -p build/curves
	@start=$$(date +%s); status=0; commit=$$(git describe --always --dirty); \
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
# every layout picture.
PLOTS ?= flag_delay_phase s11 offset_hist responsivity_power responsivity_amplitude
plots:
	$(PYTHON) tools/datasheet_plots.py --curves doc/curves --out doc $(PLOTS) \
	  --check-size $(wildcard doc/*_layout.png)

# Critical charge of one strike-map net that votes, at one corner: 0.3 pC first, then six
# halvings between 0 and 0.3 pC, one signoff sim of benches/strike_map_q.sp each, e.g.
# make qcrit NET=xtop.vtap2 POL=up CORNER=tt (POL=bc names a base-collector hit by its
# collector). A run that fails, or whose live strike raises no vote, fails the target. After a
# netlist change, python3 tools/strike_map.py gen writes the map's decks again. One path's
# bases have their own bench, base_hit, which finds its critical charge in one run a corner.
NET ?=
POL ?=
CORNER ?= tt
QCRIT_HALVINGS ?= 6
QCRIT_OUT ?= build/qcrit
qcrit:
	@test -n "$(NET)" && test -n "$(POL)" || { echo "qcrit: give NET=node POL=up|dn|bc (and CORNER=tt)"; exit 1; }
	$(PYTHON) tools/strike_map.py qcrit --net $(NET) --pol $(POL) --corner $(CORNER) --halvings $(QCRIT_HALVINGS) --out $(QCRIT_OUT)

clean:
	rm -rf build
