CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff's command benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv build check model lane cases ctle channel clean

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: venv
	$(PYTHON) benches/channel_gen.py --check

check: build
	$(PYTHON) -m pytest -q tests

model: venv
	signoff sim signoff/vibrad.toml model --corner $(CORNER)

lane: venv
	signoff sim signoff/vibrad.toml lane --corner $(CORNER)

# the model's case at every corner, for the logic bench
cases: venv
	$(PYTHON) tests/cases/pulse_cases.py

ctle: venv
	signoff sim signoff/vibrad.toml ctle --corner $(CORNER)

channel: venv
	$(PYTHON) benches/channel_gen.py

clean:
	rm -rf build
