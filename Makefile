PYTHON ?= python3
STIMULI := build/stim/prbs7.inc build/stim/delay.inc build/stim/cm_sweep.inc \
  build/stim/tx_prbs7.inc build/stim/tx_startup.inc build/stim/tx_prbs7_long.inc
LEAVES := rx_term rx_input rx_sum rx_buf tx_pre tx_drv
LAYOUTS := $(LEAVES:%=build/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PLOT_OPTIONS ?=
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# numpy's OpenBLAS starts a spinning thread per core in every post script and test, which more than
# triples their CPU time; one thread is enough for them
export OPENBLAS_NUM_THREADS := 1

.PHONY: all stim layout pictures plots signoff crossings stretch prelayout resistance test clean

all: signoff

stim: $(STIMULI)

$(STIMULI): onda_rail/stimulus.py onda_rail/prbs.py
	$(PYTHON) -m onda_rail.stimulus build/stim

# magic in batch mode goes on after a script error, so the rule judges its output
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../$< </dev/null > $*.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "layout $* was not written" >&2; exit 1; }

pictures: $(LAYOUTS)
	for cell in $(LEAVES); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

# datasheet plots from the last run of signoff/onda_rail.toml
plots:
	$(PYTHON) -m onda_rail.plots build/signoff/onda_rail $(PLOT_OPTIONS)

# every configuration runs, and the first failure sets the exit status
signoff: stim layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

crossings: stim layout
	signoff run crossings/crossings.toml

# the project's stretch rows, outside CI
stretch: stim layout
	signoff run stretch/stretch.toml

# tx_drv extracted with wire resistance, tx_dc at the five corners (outside CI)
resistance: stim layout
	signoff run resistance/tx_drv.toml

# the lane on its schematics alone, for the schematic column of the README's results
prelayout: stim
	signoff run prelayout/onda_rail.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
