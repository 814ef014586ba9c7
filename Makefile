# rio-fourpath: the main job, the tests and the sign-off

SIGNOFF_CONFIG := signoff/rio_fourpath.toml
PYTHON ?= python3

.PHONY: all deps chain model test layout layout-png signoff results plots ci-time lo-margin toggle startup-full crossings model-records clean

all: test chain

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# chain at typical, LO 915 MHz, printing its figures
chain: deps
	signoff sim $(SIGNOFF_CONFIG) chain_915 --corner tt

# the model bench at typical: block simulations, then the Verilator model's figures
model: deps layout
	signoff sim $(SIGNOFF_CONFIG) model --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# drawn mixer core, build/layout/mixer_core.gds
# Magic exits 0 even when the script fails, so the GDS itself is checked.
layout:
	rm -f build/layout/mixer_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl < /dev/null
	test -s build/layout/mixer_core.gds

# doc/mixer_core_layout.png, the picture of the drawn core
layout-png: layout
	klayout -zz -r layout/plot.py

signoff: layout
	signoff run $(SIGNOFF_CONFIG)

# doc/results.md and doc/datasheet.md from a whole run:
# make results VALUES=path/spec/values.csv CORE_REPORT=path/mixer_core/report.json COMMIT=abc1234 RUN="..."
VALUES ?= build/signoff/rio_fourpath/spec/values.csv
CORE_REPORT ?= build/signoff/mixer_core/report.json
results:
	$(PYTHON) benches/results.py $(VALUES) --commit "$(COMMIT)" --run "$(RUN)"
	$(PYTHON) benches/datasheet.py $(VALUES) --commit "$(COMMIT)" --run "$(RUN)" --core-report $(CORE_REPORT)

# doc/datasheet_*.png from the records in doc/records/
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	$(PYTHON) benches/plots.py

# doc/ci_time.md from the same run's folders
ci-time:
	$(PYTHON) benches/ci_time.py --spec $(dir $(VALUES)) --commit "$(COMMIT)" --run "$(RUN)"

# records too long for CI, written to doc/records/
lo-margin:
	$(PYTHON) benches/record.py lo-margin

toggle:
	$(PYTHON) benches/record.py toggle

startup-full:
	$(PYTHON) benches/record.py startup-full

# the model's sweeps: gain and S11 against offset, blocker desensitization, two tones
model-records: deps layout
	$(PYTHON) benches/model_record.py

# the shortest bench of each block at the range crossings
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
