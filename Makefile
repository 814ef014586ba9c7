# rio-fourpath: the main job, the tests and the sign-off

SIGNOFF_CONFIG := signoff/rio_fourpath.toml
PYTHON ?= python3

.PHONY: all deps chain test signoff lo-margin toggle chain-1m clean

all: test chain

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# chain at typical, LO 915 MHz, printing its figures
chain: deps
	signoff sim $(SIGNOFF_CONFIG) chain_915 --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF_CONFIG)

# records too long for CI, written to doc/records/
lo-margin:
	$(PYTHON) benches/record.py lo-margin

toggle:
	$(PYTHON) benches/record.py toggle

chain-1m:
	$(PYTHON) benches/record.py chain-1m

clean:
	rm -rf build
