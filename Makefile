PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/hagro.toml
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all osc test sim signoff jitter-transient loop-delay clean

all: osc

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# whole circuit at one corner, printing frequency and current
osc: $(VENV)/ready
	signoff sim $(CONFIG) osc --corner $(CORNER)

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# one bench at one corner while designing: make sim BENCH=wakeup CORNER=slow_cold
sim: $(VENV)/ready
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

# seeded transient-noise runs of the core that calibrate the jitter estimate, outside CI
jitter-transient: $(VENV)/ready
	python3 -m hagro.noise_transient tt:27 slow_cold:125

# loop delay split into pole, second stage and gates over the trim grid, outside CI
VIEW ?= schematic
loop-delay: $(VENV)/ready
	python3 -m hagro.loop_delay $(VIEW)

clean:
	rm -rf build
