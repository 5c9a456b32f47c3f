# Install places of the PDK and the flow on these machines, as defaults
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all xschem layout extracted cosim clean

all: xschem layout extracted cosim

# LEAF NETLISTS
# xschem exits 1 without a netlist when HOME has no .xschem folder, and cuts
# netlists short when many runs start together unless undo stays in memory.
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# DRAWN BLOCKS
# Each script places its block from the kit's device cells and writes only the
# GDS. Magic runs from the project's root so that the scripts' paths hold.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# EXTRACTED NETLISTS
# Magic's extraction of each drawn block through signoff, with each device's
# fingers merged into one instance so that a transient evaluates it once.
EXTRACTED := $(patsubst layout/%.tcl,build/extracted/%.merged.spice,$(wildcard layout/*.tcl))

extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice python/medring/merge_fingers.py
	signoff extract layout/extract.toml $*
	python3 python/medring/merge_fingers.py build/extracted/$*.spice $@

# LAYOUT PICTURES
# KLayout draws each block with the kit's layer colours into doc/.
.PHONY: layout_png
layout_png: layout
	for gds in $(LAYOUTS); do \
	    klayout -b -r python/medring/layout_png.py -rd gds=$$gds -rd png=doc/layout_$$(basename $$gds .gds).png \
	        -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

# SEQUENCER FOR D_COSIM
# vlnggen names its library after the first argument that ends in .v, which is
# the kit's primitives file here. The kit's cell models are read only so that
# Verilator can resolve the clock gate of the synthesis top.
SEQ_RTL := rtl/medring_seq_cosim.sv rtl/medring_seq.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

cosim: build/cosim/medring_seq_cosim.so

build/cosim/medring_seq_cosim.so: $(SEQ_RTL)
	rm -rf build/cosim
	@mkdir -p build/cosim $(HOME)
	cd build/cosim && ngspice vlnggen -- --top-module medring_seq_cosim -DFUNCTIONAL -DUNIT_DELAY= \
		$(addprefix ../../,$(SEQ_RTL)) -v $(KIT_VERILOG)/primitives.v -v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
		> vlnggen.log 2>&1
	@test -s build/cosim/primitives.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/primitives.so $@

clean:
	rm -rf build

# PYTHON PACKAGES
# Each job installs what it imports when the machine lacks it, so that a
# clean clone needs no set-up step before make test or make burst.
PIP := python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore
.PHONY: python_test python_plot

python_test:
	@python3 -c 'import numpy, pytest, matplotlib' 2>/dev/null || $(PIP) numpy pytest matplotlib

python_plot:
	@python3 -c 'import numpy, matplotlib' 2>/dev/null || $(PIP) numpy matplotlib

# TESTS AND SIGN-OFF
.PHONY: test pytest signoff
test: all pytest signoff

pytest: python_test
	python3 -m pytest -q tests

signoff: all python_test
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# MAIN JOB
# The burst bench at tt through signoff, and its eye diagram at code 0 and 15.
# signoff sim ends with status 1 when a row misses, as rows on the pending
# list do at tt, so its status is ignored: it prints every row above, and a
# run that failed leaves no complete waveform, so its plot fails.
.PHONY: burst
burst: all python_plot
	-signoff sim signoff/medring.toml burst --corner tt
	@mkdir -p doc
	@set -e; for folder in build/signoff/medring.sim.burst/spec/burst/tt_*; do \
	    [ -d "$$folder" ] || { echo "make burst: no burst run folder under build/signoff/medring.sim.burst"; exit 1; }; \
	    code=$${folder##*vl_code_}; code=$${code%%.*}; \
	    echo "plot $$folder"; \
	    python3 python/medring/plot.py $$folder doc/eye_burst_tt_code$$code.png \
	        "burst bench, tt, VL code $$code, drawn blocks extracted"; \
	done

# RECORDED RUNS OUTSIDE CI
# Crossed corners: each block's shortest bench at ss, 0 C, 1.71 V with low res
# and cap and at ff, 85 C, 1.71 V with high res and cap, and the single-edge
# bench at sf and fs. Mismatch: 30 fixed-seed samples at tt of vlmean and of the
# single-edge bench, codes 0 and 15. A missed row does not stop the next run;
# the tables go into doc/corners.md.
.PHONY: crossed mismatch
crossed: all
	-signoff sim benches/runs/crossed.toml edge loop startup vlmean burst pd \
		--corner ss_cold_lowrc,ff_hot_lowv_highrc --out build/signoff/crossed
	-signoff sim benches/runs/crossed.toml edge --corner sf,fs --out build/signoff/crossed_sf_fs

mismatch: all
	-signoff sim benches/runs/mismatch.toml edge vlmean --corner tt --samples 30 --at vl_code=0,15 \
		--out build/signoff/mismatch

# BURST RECORDS OUTSIDE CI
# Variants of the burst bench with the sequencer: data from the clock edge
# that raises READY, a second wake-up after 20 ns of power-down, a wake-up with
# EQP = EQN = 15, and microseconds of static one and zero at ff_hot. signoff
# reads the leaf netlists once for each call, so burst_records runs the four
# in one call to keep them on one circuit. Its tables, from
# python/medring/records.py, go into doc/burst_records.md.
BURST_JOBS ?= 3
BURST_RECORDS := data_at_ready wake_short_powerdown ffe_wake static_midnode
.PHONY: burst_records $(BURST_RECORDS)
burst_records: all
	signoff sim benches/runs/burst_records.toml $(BURST_RECORDS) -j $(BURST_JOBS) --out build/signoff/burstrec
	python3 python/medring/records.py build/signoff/burstrec | tee build/signoff/burstrec/records.md

$(BURST_RECORDS): all
	signoff sim benches/runs/burst_records.toml $@ -j $(BURST_JOBS) --out build/signoff/burstrec_$@
	python3 python/medring/records.py build/signoff/burstrec_$@

# SINGLE-EDGE RECORDS OUTSIDE CI
# Decks built on the single-edge bench at tt, ss_cold and ff_hot: the carry
# kick moved late and early against the main gate, the FFE de-emphasis against
# VL code and weight, a data edge placed about DRV_EN falling, and the DVDD
# current at EQP = EQN = 15. Each target prints its table from
# python/medring/edge_records.py and keeps it in its run folder as table.md,
# and the tables go into doc/edge_records.md.
EDGE_JOBS ?= 2
EDGE_CORNERS := tt,ss_cold,ff_hot
EDGE_RECORDS := kick_sweep deemphasis powerdown_sweep dvdd_current
.PHONY: edge_records $(EDGE_RECORDS)
edge_records: $(EDGE_RECORDS)

kick_sweep: all
	-signoff sim benches/runs/edge_records.toml kick kick_early --corner $(EDGE_CORNERS) -j $(EDGE_JOBS) \
		--out build/signoff/edgerec_kick
	python3 python/medring/edge_records.py kick build/signoff/edgerec_kick | tee build/signoff/edgerec_kick/table.md

deemphasis: all
	-signoff sim benches/runs/edge_records.toml deemphasis --corner $(EDGE_CORNERS) -j $(EDGE_JOBS) \
		--out build/signoff/edgerec_deemphasis
	python3 python/medring/edge_records.py deemphasis build/signoff/edgerec_deemphasis \
		| tee build/signoff/edgerec_deemphasis/table.md

powerdown_sweep: all
	-signoff sim benches/runs/edge_records.toml powerdown --corner $(EDGE_CORNERS) -j $(EDGE_JOBS) \
		--out build/signoff/edgerec_powerdown
	python3 python/medring/edge_records.py powerdown build/signoff/edgerec_powerdown \
		| tee build/signoff/edgerec_powerdown/table.md

dvdd_current: all
	-signoff sim benches/runs/edge_records.toml dvdd --corner $(EDGE_CORNERS) -j $(EDGE_JOBS) \
		--out build/signoff/edgerec_dvdd
	python3 python/medring/edge_records.py dvdd build/signoff/edgerec_dvdd | tee build/signoff/edgerec_dvdd/table.md
