# lerset_sensor

lerset_sensor is a single-event transient monitor for the receive chain of a spacecraft S-band
radio (2.2 GHz), as transistor-level IP on IHP SG13G2. Its main figure is a voted flag that rises
within 20 ns of a strike transient at the LNA output, while a strike on the detector itself does
not raise it. It uses the triple-output SiGe HBT power-detector technique (pseudo-TMR): one
detector, three output paths and one shared reference path, each path read as V_REF − V_OUT
against one threshold string, three continuous-time comparators and a 2-of-3 vote with a sticky
event latch. It runs from a 1.2 V supply (1.08–1.32 V) over −40 to 85 °C.

## 1. Results

The datasheet (doc/datasheet.md) gives the block diagram, the pins, the characteristics at each
corner, the logic, the path model, the curves and what is not verified. Its figures come from the CI run of commit
32c4440 (`.ci/run` on a clean clone, 18 min 7 s on 8 cores), in which det_core is extracted from
its layout, the logic is the flow's routed netlist and the other blocks are schematics.

In that run `signoff run signoff/det_core.toml` ends SIGNOFF PASS, and `signoff run
signoff/lerset.toml` ends SIGNOFF OPEN. Every locked row is met at every corner, the voted flag
among them at 2.57 ns at tt and 3.70 ns at slow_hot against 20 ns, and the path model agrees
with the transistors within 4.8 %. Two project rows stay open after three recorded attempts
each, the raw-flag width in the tt samples (1.38 ns against 2 ns) and the f0 ripple share of the
quiet margin (0.29 to 0.86 against 0.25). They stand on the pending list with the stretch rows
and the unmet budgets.

## 2. Commands

`signoff` is a tool this project needs (installed on the machine, with ngspice 45, Magic,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`). It is the project's sign-off: only its last
line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list (signoff/pending), which CI prints.

The main job simulates the whole circuit at the typical corner under a 30 mV strike opposing
the −35 dBm tone, and prints the voted flag's delay as `flag_delay_ns`. Set up, then run it:

    make setup && make main

Run the tests:

    make test

`make flow` runs the stock ORFS flow of the logic into build/flow (about 40 s), prints its
slacks and violations, and writes build/logic/lerset_logic.spice, which every whole-circuit
bench needs. `make logic` runs the logic's RTL bench and reset test in Icarus.
`make layout` builds det_core's GDS into build/layout, and `make rules` measures LU.b and the
wide-line spacing rules on it. `make signoff` runs every check of signoff/lerset.toml, and
`signoff run signoff/det_core.toml` the drawn core's DRC, LVS and row. `.ci/run` does all of
these and prints the pending list. `signoff sim signoff/lerset.toml BENCH --corner tt` runs one
bench at one corner while designing. `make crossings` runs each block's shortest bench at the
corner crossings, outside CI, and writes doc/crossings.md. `make model` compiles the path model
model/det_path.va with OpenVAF (the model bench needs it), and `make responsivity` sweeps the
model at the five corners into doc/curves/responsivity.csv. `make curves` records the
datasheet's curves from transistor runs (about 10 minutes on two cores) as CSV files in
doc/curves, and `make plots` draws their PNGs in doc/ from those files alone.

## 3. Layout of the project

The project's folders hold the following.

| folder | contents |
|---|---|
| ip/ | the blocks, one SPICE subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/ | the logic in SystemVerilog |
| flow/ | the logic's ORFS configuration, SDC and flow script |
| layout/ | det_core's Magic script, the EXTBlock fix for rppd and the layout picture's script |
| model/ | the Verilog-A path model (det_path.va) |
| benches/ | the benches, with lerset_front.inc (source, supply, bias, inputs and loads) |
| tools/ | the waveform measurements (lerset_meas.py), the LU.b and wide-line space measurement (ihp_rules.py), the logic's bench runner (logic_bench.py), flow reader (flow_report.py) and kit-cell netlist writer (gates_to_spice.py), the crossings table (crossings.py), the model bench (model_bench.py), the model's sweeps (responsivity.py) and the datasheet's curves and plots (curves.py, datasheet_plots.py) |
| tests/ | the tests of the tools, the netlist rules and the planted faults (tests/faults/, applied to a copy) |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| crossings/, curves/ | the configurations of the crossings and of the datasheet's curves, outside CI |
| doc/ | the datasheet with its curves (doc/curves) and plots, the design review table, the threshold window, the crossings and the design failures |
