# Perwake: build, simulate and sign off.
#   make         installs the pinned Python packages, builds the sequencer and draws the core, then the
#                whole macro's wake-up at typical, in its package (one wake run: quick/perwake_quick.toml)
#   make check   the same packages, builds everything from source, runs the tests, signs off each
#                configuration, prints pending
#   make layout  draws the core's cells (build/layout/*.gds, layout/*.png)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps build check test signoff pending clean crossings iref coilcap wires wakestress s2p datasheet

all: deps build layout
	signoff sim quick/perwake_quick.toml wake

# The Python packages, pinned in requirements.txt (.ci/run installs from the same file).
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# --- sequencer build (rtl/, scripts/): begin ---
# The sequencer for d_cosim (Icarus), its kit-cell synthesis and the SPICE netlist of those cells.
# The kit's model of sg13g2_lgcp_1 is read where it lies: awk passes that one module to iverilog
# through a pipe, since the kit's whole Verilog file makes the parser print notices about other cells.
# PERWAKE_COSIM gives the flops their reset values at t = 0 in the d_cosim build only (see the RTL).
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_V := $(STDCELL)/verilog/sg13g2_stdcell.v
UDP_V     := $(STDCELL)/verilog/sg13g2_udp.v
SEQ_OUT   := build/seq/perwake_seq.vvp build/seq/perwake_seq_syn.v build/seq/perwake_seq_cells.sp

.PHONY: seq
seq: $(SEQ_OUT)

build/seq/perwake_seq.vvp: rtl/perwake_seq.sv $(STDCELL_V) $(UDP_V)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DPERWAKE_COSIM -s perwake_seq -o $@ rtl/perwake_seq.sv \
	  <(awk '/^`timescale/ {ts = $$0} /^module sg13g2_lgcp_1 / {p = 1; print ts} p {print} p && /^endmodule/ {exit}' $(STDCELL_V)) \
	  -l $(UDP_V)

build/seq/perwake_seq_syn.v: rtl/perwake_seq.sv scripts/synth_seq.tcl $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(@D)
	yosys -q -l build/seq/synth_seq.log -c scripts/synth_seq.tcl

build/seq/perwake_seq_cells.sp: build/seq/perwake_seq_syn.v scripts/seq_cells.py $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL_V)
	$(PYTHON) scripts/seq_cells.py $< $@
# --- sequencer build: end ---

build: seq

# --- drawn core (layout/draw_core.py, the kit's KLayout PCells): GDS under build/layout, PNGs in layout/ ---
LAYOUT_GDS := build/layout/perwake_ps.gds build/layout/perwake_driver.gds
.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/draw_core.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py

test:
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side (the drawn cells' own are short, and fill the cores that
# the macro's last long runs leave idle); each one's output is printed whole, in turn, and the target
# fails if any of them did.
signoff: build layout
	@mkdir -p build/logs; rm -f build/logs/signoff_*; for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/logs/signoff_$$n.log 2>&1; echo $$? > build/logs/signoff_$$n.rc ) & \
	done; wait; rc=0; for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/logs/signoff_$$n.log; \
	  [ "$$(cat build/logs/signoff_$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: deps build layout test signoff pending

# The crossings (outside CI): sp, pa (nominal) and wake at the corners of crossings/perwake_crossings.toml.
# Their figures, failures too, are recorded in "Perwake crossings" (docs/).
# Every bench runs even when one misses a row; the target fails at the end if any did.
crossings: build layout
	@rc=0; for b in sp pa wake; do echo "== signoff sim crossings/perwake_crossings.toml $$b"; \
	  signoff sim crossings/perwake_crossings.toml $$b || rc=1; done; exit $$rc

# The IREF sweep (outside CI): sp, pa (nominal) and wake at 45 and 55 uA at the five corners of
# sweeps/perwake_iref.toml; recorded in "Perwake IREF sweep" (docs/). About 20 minutes on 8 cores.
iref: build layout
	@rc=0; for b in sp pa wake; do echo "== signoff sim sweeps/perwake_iref.toml $$b"; \
	  signoff sim sweeps/perwake_iref.toml $$b --samples 0 || rc=1; done; exit $$rc

# The winding-capacitance sweep (outside CI): pa (nominal) with every coil's winding capacitance at
# 0.7 and 1.3 of its model, at the corners of sweeps/perwake_coilcap.toml; recorded in "Perwake
# winding-capacitance sweep" (docs/). About 6.5 minutes on 8 cores.
coilcap: build layout
	signoff sim sweeps/perwake_coilcap.toml pa --samples 0

# The wire sweep (outside CI): sp with each pin's bond wires at half and twice their inductance, and
# every wire doubled, at the five corners of sweeps/perwake_wires.toml; recorded in "Perwake wire
# sweep" (docs/). A minute on 8 cores.
wires: build layout
	signoff sim sweeps/perwake_wires.toml sp --samples 0

# The wake stress sweep (outside CI): a wake-up, EN low and a re-wake at 0 dBm, at the five corners and
# their eight mismatch samples (sweeps/perwake_wakestress.toml); recorded in "Perwake wake stress
# sweep" (docs/). About an hour on 8 cores (forty runs of about 11 minutes).
wakestress: build layout
	signoff sim sweeps/perwake_wakestress.toml wake

# Touchstone files of the extracted core, one a corner (build/s2p/perwake_<corner>.s2p): the sp bench
# at every corner, then scripts/s2p.py.
s2p: deps layout
	signoff sim signoff/perwake.toml sp
	$(PYTHON) scripts/s2p.py build/signoff/perwake.sim.sp/spec build/s2p

# The datasheet's plots (docs/ds_*.png) and its results table (printed) from the finished sign-off
# run in build/signoff/perwake (make check); RUN names that run in the plots, e.g. RUN="CI 1a2b3c4".
RUN ?= this tree's last make check
datasheet: deps
	$(PYTHON) scripts/datasheet_plots.py build/signoff/perwake/spec docs "$(RUN)"
	$(PYTHON) scripts/datasheet_table.py build/signoff/perwake/spec "$(RUN)"

clean:
	rm -rf build
