# rio-fourpath: the main job, the tests and the sign-off

SIGNOFF_CONFIG := signoff/rio_fourpath.toml
PYTHON ?= python3

.PHONY: all deps chain model test layout core-netlist layout-png signoff results plots ci-time bench-forms lo-margin toggle startup-full chain-rc crossings model-records offset-records offset-plot clean

all: test chain

# the tests draw the plots too, so they need matplotlib
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt -r requirements-plot.txt

# chain at typical, LO 915 MHz, printing its figures
chain: deps core-netlist
	signoff sim $(SIGNOFF_CONFIG) chain_915 --corner tt

# the model bench at typical: block simulations, then the Verilator model's figures
model: deps core-netlist
	signoff sim $(SIGNOFF_CONFIG) model --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# drawn mixer core, build/layout/mixer_core.gds.
# Magic exits 0 even when the script fails, so the GDS itself is checked.
layout:
	rm -f build/layout/mixer_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl < /dev/null
	test -s build/layout/mixer_core.gds

# the netlist of the drawn core that the receiver's benches simulate: Magic's
# extraction with capacitance only (signoff extract, which also matches it to the
# schematic), each transistor's fingers joined into one device
# (layout/merge_fingers.py), build/extracted/mixer_core_joined.spice.
core-netlist: layout
	rm -f build/extracted/mixer_core.spice build/extracted/mixer_core_joined.spice
	mkdir -p build/extracted
	signoff extract layout/extract.toml mixer_core --out build/extracted/log --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice build/extracted/mixer_core_joined.spice

# doc/mixer_core_layout.png, the picture of the drawn core
layout-png: layout
	klayout -zz -r layout/plot.py

signoff: core-netlist
	signoff run $(SIGNOFF_CONFIG)

# doc/results.md and doc/datasheet.md from a whole run:
# make results SIGNOFF_RUNS=path/of/build/signoff COMMIT=abc1234 RUN="..."
SIGNOFF_RUNS ?= build/signoff
VALUES ?= $(SIGNOFF_RUNS)/rio_fourpath/spec/values.csv
CORE_REPORT ?= $(SIGNOFF_RUNS)/mixer_core/report.json
results:
	$(PYTHON) benches/results.py $(VALUES) --commit "$(COMMIT)" --run "$(RUN)"
	$(PYTHON) benches/datasheet.py $(VALUES) --commit "$(COMMIT)" --run "$(RUN)" --core-report $(CORE_REPORT)

# doc/datasheet_*.png from the records in doc/records/
plots: deps
	$(PYTHON) benches/plots.py

# doc/ci_time.md from the same run's folders
ci-time:
	$(PYTHON) benches/ci_time.py --signoff $(SIGNOFF_RUNS) --commit "$(COMMIT)" --run "$(RUN)"

# the benches made shorter for CI against their old forms, at tt and ss_hot
FORMS_OLD ?= 81289c2
FORMS_BENCHES ?= chain_915 chain_890 chain_915_1m startup lo
FORMS_OUT ?= doc/records/bench_forms.md
bench-forms: deps core-netlist
	$(PYTHON) benches/forms.py --old $(FORMS_OLD) --new $$(git rev-parse --short HEAD) --bench $(FORMS_BENCHES) --samples 2 --sampled lo --out $(FORMS_OUT)

# records too long for CI, written to doc/records/
lo-margin: core-netlist
	$(PYTHON) benches/record.py lo-margin

toggle: core-netlist
	$(PYTHON) benches/record.py toggle

startup-full: core-netlist
	$(PYTHON) benches/record.py startup-full

# chain_915 at tt and ss_hot on the core extracted with resistance, the two at once
chain-rc: core-netlist
	$(PYTHON) benches/record.py chain-rc

# the model's sweeps: gain and S11 against offset, blocker desensitization, two tones
model-records: deps core-netlist
	$(PYTHON) benches/model_record.py

# the running-LO offset bench in its longer forms, and its settling picture
offset-records: deps core-netlist
	$(PYTHON) benches/offset_records.py

offset-plot: deps
	$(PYTHON) benches/offset_plot.py

# the shortest bench of each block at the range crossings
crossings: core-netlist
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
