PYTHON ?= python3
CORNER ?= tt

.PHONY: build check lane ctle channel clean

build:
	$(PYTHON) benches/channel_gen.py --check

check: build
	$(PYTHON) -m pytest -q tests

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/plots/lane_eye_$(CORNER).png

ctle:
	$(PYTHON) -m vibrad.rundeck benches/ctle.sp --corner $(CORNER)

channel:
	$(PYTHON) benches/channel_gen.py

clean:
	rm -rf build
