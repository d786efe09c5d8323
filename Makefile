CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff's command benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv build check lane ctle channel clean

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: venv
	$(PYTHON) benches/channel_gen.py --check

check: build
	$(PYTHON) -m pytest -q tests

lane: venv
	signoff sim signoff/vibrad.toml lane --corner $(CORNER)

ctle: venv
	signoff sim signoff/vibrad.toml ctle --corner $(CORNER)

channel: venv
	$(PYTHON) benches/channel_gen.py

clean:
	rm -rf build
