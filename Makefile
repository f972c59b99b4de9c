# qbpf: build, size, draw, simulate and sign off
#   make        set-up, tables, sizing, the drawn core, every bench at tt, results table
#   make check  what CI runs: set-up, rebuild, tests, the whole sign-off of every configuration

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON     ?= python3
# the Python with KLayout's module, which runs the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
SIGNOFF    := signoff
CONFIG     := signoff/qbpf.toml
CONFIGS    := $(CONFIG) signoff/neg_gm.toml signoff/tail_dac.toml signoff/cap_bank.toml
CROSSINGS  := ff_hot_bcs,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs
KIT_INIT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
BENCHES    := ac noise step ripple power function q80 iip3
RECORDS        := codes levels noise_band q80_model
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold
# the temperature record's corners: process and passives, the temperature set in the run
TEMPERATURE_CORNERS := tt_typ,ss_wcs,ff_bcs

.PHONY: all setup tools tables sizing generate layout test signoff check sim results crossings headroom plots records \
	record-procedure_q record-temperature rtl rtl-bench rtl-synth rtl-tables clean

all: setup tables sizing layout sim results

# set-up
setup: tools
	$(PYTHON) -m pip install -q -r requirements.txt

tools:
	@for t in ngspice iverilog vvp yosys $(SIGNOFF) $(PYTHON); do \
	    command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -f $(KIT_INIT) || { echo "missing kit: $(KIT_INIT)"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "missing KLayout module in $(PYTHON_EXE)"; exit 1; }

# gm/ID and capacitance tables
tables: build/tables/.done

build/tables/.done: sizing/gmid.sp
	rm -rf build/tables && mkdir -p build/tables
	cp $(KIT_INIT) build/tables/.spiceinit
	echo "set num_threads=1" >> build/tables/.spiceinit
	cd build/tables && ngspice -b ../../sizing/gmid.sp > gmid.log 2>&1 || { tail -20 gmid.log; exit 1; }
	touch $@

# the sizing procedure writes the core
sizing: build/tables/.done
	$(PYTHON) sizing/size_qbpf.py --tables build/tables --out build/sizing

generate: sizing
	cp build/sizing/neg_gm.sp build/sizing/tail_dac.sp build/sizing/cap_bank.sp ip/
	cp build/sizing/sizing.md docs/sizing.md

# the drawn core, from the committed netlists in ip/; a fault's build remakes it too
layout: tools
	$(PYTHON) layout/draw_core.py --out build/gds

test: setup
	$(PYTHON) -m pytest -q tests

# every bench once at tt, while designing
sim: tools layout
	@for b in $(BENCHES); do \
	    echo "== $$b"; $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

# the tables that signoff sim leaves, one a bench
results:
	@for b in $(BENCHES); do \
	    t=build/signoff/qbpf.sim.$$b/spec/table.md; \
	    test -f $$t || { echo "no results for $$b: run make sim"; exit 1; }; \
	    echo "== $$b (signoff sim, tt, drawn core extracted)"; cat $$t; done

# every configuration runs to its verdict; the target fails if any failed
signoff: tools layout
	@status=0; for c in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || status=1; done; exit $$status

# the crossings of the specification's ranges, once, outside CI (docs/records/crossings.md)
crossings: tools layout
	@for b in ac bias tail; do \
	    $(SIGNOFF) sim docs/records/crossings.toml $$b --corner $(CROSSINGS) --at vdd=1.14,1.2,1.26 \
	        --out build/crossings/$$b || exit 1; done

# every current source's headroom at the Q = 30 and Q = 80 codes, 1.14 V, at the slow corners and
# the crossings, once, outside CI (docs/records/headroom.md); on the schematic, which it probes
headroom: tools
	$(SIGNOFF) sim docs/records/crossings.toml headroom --corner ss_cold,ss_hot,$(CROSSINGS) --at vdd=1.14 \
	    --schematic -j 2 --out build/headroom

# the records too long for CI, once, outside it: each at the four corners on 4 cores, then
# benches/records/gather.py writes docs/records/{codes,levels,noise,q80}.md and docs/plots/;
# a failed corner is gathered as a failure and fails the target
records: setup layout
	@status=0; for b in $(RECORDS); do \
	    echo "== records: $$b"; $(SIGNOFF) sim docs/records/records.toml $$b --corner $(RECORD_CORNERS) -j 4 \
	        --out build/records/$$b || status=1; done; \
	$(PYTHON) benches/records/gather.py || status=1; exit $$status

# the transistors and the tank relation at the sizing procedure's own codes, which the sizing
# record reads (docs/records/procedure_q.csv); then make generate
record-procedure_q: setup tables layout
	$(SIGNOFF) sim docs/records/procedure_q.toml procedure_q --corner $(RECORD_CORNERS) -j 2 \
	    --out build/records/procedure_q
	$(PYTHON) benches/records/procedure_q.py --gather build/records/procedure_q

# one record: make record-codes (levels, noise_band, q80_model)
record-%: setup layout
	@status=0; $(SIGNOFF) sim docs/records/records.toml $* --corner $(RECORD_CORNERS) -j 4 \
	    --out build/records/$* || status=1; \
	$(PYTHON) benches/records/gather.py $* || status=1; exit $$status

# Q and the onset code over temperature with the codes held, at three processes, and the onset
# codes at the sign-off corners, on 2 cores; gather.py writes docs/records/temperature.md and
# docs/plots/temperature.png, and a failed corner fails the target
record-temperature: setup layout
	@status=0; \
	$(SIGNOFF) sim docs/records/records.toml temperature --corner $(TEMPERATURE_CORNERS) -j 2 \
	    --out build/records/temperature || status=1; \
	$(SIGNOFF) sim docs/records/records.toml onset --corner $(RECORD_CORNERS) -j 2 \
	    --out build/records/onset || status=1; \
	$(PYTHON) benches/records/gather.py temperature || status=1; exit $$status

# the datasheet's plots: the model bench at every corner and the drawn core, then the figures
plots: setup layout
	$(SIGNOFF) sim $(CONFIG) model
	$(PYTHON) docs/plots/plot_response.py
	$(PYTHON) docs/plots/plot_layout.py

# the tuning loop's sequencer: its Icarus testbench (every case, then `failures = N`) and a read by
# yosys in which the clock gate's latch is the only one; rtl fails on any failure, rtl-bench (the
# sign-off's command bench) only when the testbench does not run to its end
# a sign-off command bench runs once a corner, side by side, each in its own $SIGNOFF_DIR
RTL_BUILD := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/rtl,build/rtl)
RTL_SOURCES := rtl/qtune.sv rtl/tb/qtune_tb.sv rtl/tb/filter_tables.svh

rtl: rtl-synth rtl-bench
	@grep -q '^failures = 0$$' $(RTL_BUILD)/qtune_tb.log || { echo "rtl: the testbench failed"; exit 1; }

rtl-bench: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -Wall -Wno-timescale -I rtl/tb -o $(RTL_BUILD)/qtune_tb.vvp rtl/qtune.sv rtl/tb/qtune_tb.sv
	@vvp -n $(RTL_BUILD)/qtune_tb.vvp > $(RTL_BUILD)/qtune_tb.log
	@cat $(RTL_BUILD)/qtune_tb.log
	@grep -q '^failures = [0-9]*$$' $(RTL_BUILD)/qtune_tb.log

rtl-synth: rtl/qtune.sv
	@mkdir -p $(RTL_BUILD)
	@yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang rtl/qtune.sv; synth -top qtune; \
	    select -assert-count 1 t:\$$_DLATCH*; select -assert-count 0 t:\$$_SR* t:\$$_DLATCHSR*" > /dev/null \
	    || { echo "rtl-synth: yosys failed, or a latch other than the clock gate's"; exit 1; }
	@echo "latches = 1"

# the behavioural filter's tables from the codes record's per-code CSV (make record-codes writes it)
rtl-tables:
	$(PYTHON) rtl/tb/filter_tables.py

check: setup sizing test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
