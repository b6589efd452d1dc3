PYTHON ?= python3
STIMULI := build/stim/prbs7.inc build/stim/delay.inc build/stim/cm_sweep.inc

.PHONY: all stim signoff test clean

all: signoff

stim: $(STIMULI)

$(STIMULI): onda_rail/stimulus.py onda_rail/prbs.py
	$(PYTHON) -m onda_rail.stimulus build/stim

signoff: stim
	signoff run signoff/onda_rail.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
