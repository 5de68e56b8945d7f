BUILD := build
SEQ_BUILD := $(BUILD)/seq

CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *nor2b*

SEQ_RTL := rtl/alyto_seq.sv
COSIM_RTL := $(SEQ_RTL) rtl/alyto_seq_cosim.sv

.PHONY: all build venv main test sweep seq cosim cells clean

VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: build main

build: venv seq

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB
# The whole macro at typical, woken by its sequencer: frequency, amplitude and READY time.
main: build
	signoff sim signoff/alyto.toml wake --corner tt

# TESTS
test: build
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

seq: cosim cells

cosim: $(SEQ_BUILD)/alyto_seq_cosim.so

cells: $(SEQ_BUILD)/alyto_seq_cells.spice

# CO-SIMULATION LIBRARY
# vlnggen names its output after a .v source and refuses a folder holding an inputs.h, so it runs
# in a fresh folder and its .so is renamed.
$(SEQ_BUILD)/alyto_seq_cosim.so: $(COSIM_RTL) Makefile
	rm -rf $(SEQ_BUILD)/vlnggen
	mkdir -p $(SEQ_BUILD)/vlnggen
	cd $(SEQ_BUILD)/vlnggen && ngspice vlnggen -- --top-module alyto_seq_cosim $(abspath $(COSIM_RTL)) \
		< /dev/null > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(SEQ_BUILD)/vlnggen/.so || (cat $(SEQ_BUILD)/vlnggen/vlnggen.log; false)
	mv $(SEQ_BUILD)/vlnggen/.so $@

# KIT-CELL NETLIST
# TMPDIR is set because abc hangs under a long temporary path. nor2b is kept out and the clock gate
# is checked, because a gate that inverts CLK32 inside the cell switches all through power-down.
$(SEQ_BUILD)/alyto_seq.json: $(SEQ_RTL) Makefile
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log -p " \
		read_liberty -lib $(LIBERTY); \
		read_slang $(SEQ_RTL) --top alyto_seq; \
		synth -top alyto_seq -flatten; \
		dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
		opt; \
		abc -liberty $(LIBERTY) $(DONT_USE); \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		splitnets; \
		opt_clean -purge; \
		check -assert; \
		select -assert-none w:CLK32 %co1 c:* %i t:sky130_fd_sc_hd__and2_* %d; \
		stat -liberty $(LIBERTY); \
		write_json $@"

$(SEQ_BUILD)/alyto_seq_cells.spice: $(SEQ_BUILD)/alyto_seq.json tools/cells_spice.py
	python3 tools/cells_spice.py $< $(CELL_SPICE) $@

clean:
	rm -rf $(SEQ_BUILD)

# RECORDED SWEEP
# The 32-code curve at the corners that set the step near 2.44 GHz, about 25 minutes on 8 cores.
sweep: build
	mkdir -p runs
	python3 tools/sweep.py tt slow_hot fast_hot slow_cold > runs/core_sweep.txt; \
		status=$$?; cat runs/core_sweep.txt; exit $$status

# The trim's typical code shape, from the recorded sweep.
measure/trim_shape.csv: runs/core_sweep.csv tools/trim_shape.py
	$(PYTHON) tools/trim_shape.py
