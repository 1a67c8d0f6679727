# ---------------------------------------------------------------------------
# Makefile  builds, simulates and tests larlna
# ---------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON   ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MODELS   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LEAVES   := lna_stage lna_buffer lna_trim lna_sense lna_esd
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/xschem/larlna_core.spice
BENCHES  := sparam noise board startup amplify linearity trim model views pd
SPICE    := spice/coil.spice spice/larlna.spice

OUTSIDE  := benches/outside.toml

BENCH ?= sparam
CODE  ?= 8

# Drawn leaves of the core, and the drawn cells that the chip places
DRAWN    := lna_stage lna_buffer lna_trim
PLACED   := larlna_core lna_sense lna_esd

.PHONY: all netlists layout picture table plots typical hand crossings returns supplies power-order \
        trim-record \
        currents views curves sweeps datasheet test clean

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
all: netlists layout build/trim_table.csv build/spice/.spiceinit

netlists: $(NETLISTS)

# Make ~/.xschem first: xschem exits without a netlist where HOME lacks it.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no netlist of $*, see build/xschem/$*.log"; exit 1; }

# The core's schematic for simulation and LVS: its three leaves and the level above.
build/xschem/larlna_core.spice: build/xschem/lna_stage.spice build/xschem/lna_buffer.spice \
                                build/xschem/lna_trim.spice spice/larlna_core.spice
	cat $^ > $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
layout: $(PLACED:%=build/layout/%.gds) $(PLACED:%=build/layout/%.lef)

# The kit's npn13G2 PCell, one Nx at a time, flattened under its own name.
build/layout/npn13G2_nx%.gds: layout/npn13g2.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT) klayout -zz -rd nx=$* -rd out=$@ -r layout/npn13g2.py > $@.log 2>&1

build/layout/lna_stage.gds:  build/layout/npn13G2_nx8.gds
build/layout/lna_buffer.gds: build/layout/npn13G2_nx6.gds
build/layout/larlna_core.gds: $(DRAWN:%=build/layout/%.gds)

# The script of each placed cell writes its LEF beside its GDS.
build/layout/%.lef: build/layout/%.gds
	@test -s $@ || { echo "no LEF of $*, see build/layout/$*.log"; exit 1; }

# Each script runs in build/layout and writes CELL.mag and CELL.magic.gds there;
# finish_gds.py then adds the EXTBlock that Magic leaves off its rppd.
build/layout/%.gds: layout/%.tcl layout/procs.tcl layout/finish_gds.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	@test -s build/layout/$*.magic.gds || { echo "no layout of $*, see build/layout/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/$*.magic.gds $@

# Picture of the core, committed; drawn from the GDS with the klayout module.
picture: build/layout/larlna_core.gds
	$(PYTHON_EXE) scripts/layout_picture.py $< doc/larlna_core.png

build/spice/.spiceinit: Makefile
	@mkdir -p build/spice
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	    'osdi $(OSDI)/psp103.osdi' 'osdi $(OSDI)/r3_cmc.osdi' 'osdi $(OSDI)/mosvar.osdi' \
	    'setcs sourcepath = ( $$sourcepath $(MODELS) $(CURDIR) )' > $@

# The committed table is larlna/trim_table.csv; signoff compares it with this
# one. It comes from the core as signoff extracts it, at tt, with the
# schematic's ratios beside.
TABLE_RUN := build/signoff/table

build/trim_table.csv: $(NETLISTS) $(SPICE) $(PLACED:%=build/layout/%.gds) benches/table.sp benches/tester.inc \
                      benches/fixture.inc benches/outside.toml scripts/make_trim_table.py
	signoff sim $(OUTSIDE) table --corner tt --samples 0 --out $(TABLE_RUN) > build/trim_table.log 2>&1 \
	    || { tail -20 build/trim_table.log; exit 1; }
	cp $(TABLE_RUN)/spec/table/tt/trim_table.csv $@

table: build/trim_table.csv
	cp build/trim_table.csv larlna/trim_table.csv

# Curves of the README, committed; needs matplotlib.
plots: netlists build/spice/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) scripts/plot_curves.py build/plots doc/curves_tt.png

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Every bench of the sign-off at the typical corner, at the code that trim
# picks, all at once on JOBS cores; the mismatch samples and the trim table
# stay in make test.
JOBS ?= 8

typical:
	$(MAKE) -j $(JOBS) netlists layout
	signoff sim signoff/larlna.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) \
	    --out build/signoff/typical 2>&1 | tee build/typical.txt

# One plain deck by hand at the typical corner: make hand BENCH=noise CODE=5
hand: netlists build/spice/.spiceinit
	@case "$(CODE)" in \
	    [0-9]|1[0-5]) ;; \
	    *) echo "CODE=$(CODE) is not a code from 0 to 15"; exit 1 ;; \
	esac
	@mkdir -p build/hand
	sed 's/^\.param code=.*/.param code=$(CODE)/' benches/$(BENCH).sp > build/hand/$(BENCH).sp
	SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b build/hand/$(BENCH).sp

# ---------------------------------------------------------------------------
# Records outside CI
# ---------------------------------------------------------------------------
CROSSINGS := fast_hot_low fast_slow_rc slow_fast_rc_cold_high

# The shortest benches at the crossings of the ranges; then, at fast_cold, the
# VSS return swept with the source on the board's ground and both ports on
# the board's ground at 0.1 nH; then, at every corner, the coils off the
# other way from the tolerance rows (Le 10 % low, Lch 10 % high). Results go
# to build/crossings.txt.
crossings: all
	@for corner in $(CROSSINGS); do \
	    for bench in sparam noise startup; do \
	        signoff sim $(OUTSIDE) $$bench --corner $$corner -j 2 || exit 1; \
	    done; \
	done 2>&1 | tee build/crossings.txt
	signoff sim $(OUTSIDE) board --corner fast_cold -j 2 \
	    --at lground=0,0.05n,0.1n,0.15n,0.2n,0.25n,0.3n,0.35n,0.4n,0.45n,0.5n \
	    2>&1 | tee -a build/crossings.txt
	signoff sim $(OUTSIDE) both_ports --corner fast_cold -j 2 --at lground=0.1n \
	    2>&1 | tee -a build/crossings.txt
	signoff sim $(OUTSIDE) sparam noise -j 2 --at le_scale=0.9 --at lch_scale=1.1 \
	    2>&1 | tee -a build/crossings.txt

# The ground-return cases of the design review's L1 on this layout, and the
# returns that the benches do not carry, on copies of the composed sparam and
# board decks at every corner; then the wiring resistance of the core's main
# paths from the same run's extracted netlist. Results in build/returns.txt.
RETURN_RUN := build/signoff/returns

returns: all
	signoff sim signoff/larlna.toml sparam board --samples 0 -j $(JOBS) --out $(RETURN_RUN) \
	    > build/returns_sim.txt 2>&1 || { tail -20 build/returns_sim.txt; exit 1; }
	SPICE_USERINIT_DIR=$(CURDIR)/build/spice $(PYTHON) scripts/return_cases.py $(RETURN_RUN) $(JOBS) \
	    | tee build/returns.txt
	$(PYTHON) scripts/path_resistance.py $(RETURN_RUN)/spec/sparam/tt/cells.spice \
	    | tee -a build/returns.txt

# The trim over 100 fixed-seed samples at each process corner of the trim row,
# on the extracted core, one corner after the other on JOBS cores; the picked
# codes, the range left and the spread go to doc/trim_record.rst.
TRIM_CORNERS := tt slow_hot fast_cold slow_hot_fast_rc
TRIM_RECORD  := build/signoff/trim_record
TRIM_SAMPLES := 100

trim-record: all
	rm -rf $(TRIM_RECORD)
	@for corner in $(TRIM_CORNERS); do \
	    signoff sim signoff/larlna.toml trim --corner $$corner --samples $(TRIM_SAMPLES) \
	        -j $(JOBS) --out $(TRIM_RECORD)/$$corner > build/trim_record_$$corner.txt 2>&1 \
	        || { tail -20 build/trim_record_$$corner.txt; exit 1; }; \
	done
	$(PYTHON) scripts/trim_record.py $(TRIM_RECORD) doc/trim_record.rst $(TRIM_SAMPLES) $(TRIM_CORNERS)

# Each supply's current after trim at tt, running and in power-down, at -20,
# 27 and 85 C and at 1.4, 1.5 and 1.6 V, on the extracted leaves; make
# datasheet tabulates the run.
SUPPLY_RUN := build/supplies

supplies: all
	signoff sim $(OUTSIDE) startup pd --corner tt --at temp=-20,27,85 --at vdd=1.4,1.5,1.6 \
	    -j $(JOBS) --out $(SUPPLY_RUN) 2>&1 | tee build/supplies.txt

# Supplies up one after the other with the CODE pins open, VCCL first and
# then VCC first, at every corner on the extracted leaves.
power-order: all
	signoff sim $(OUTSIDE) power_order --at vccl_first=1,0 -j 4 --out build/power_order \
	    2>&1 | tee build/power_order.txt

# Currents of the high-current paths on the schematic, at every corner.
currents: all
	signoff sim $(OUTSIDE) currents --schematic 2>&1 | tee build/currents.txt

# Touchstone files with noise parameters and NF views of the extracted core
# at the trimmed code, at every corner of signoff/larlna.toml, two at a time;
# the files and build/views/summary.txt go to build/views.
VIEW_CORNERS := tt slow_hot fast_cold slow_cold slow_hot_fast_rc
VIEW_OUT     := build/signoff/views
VIEW_RUNS    := $(VIEW_OUT)/spec/views

views: all
	rm -rf build/views $(VIEW_OUT)
	@mkdir -p build/views
	signoff sim signoff/larlna.toml views -j 2 --out $(VIEW_OUT)
	@for corner in $(VIEW_CORNERS); do \
	    cp $(VIEW_RUNS)/$$corner/larlna_$$corner.s2p $(VIEW_RUNS)/$$corner/nf_$$corner.csv \
	       build/views/ || exit 1; \
	done
	$(PYTHON) -m larlna.views summary build/views $(VIEW_CORNERS) > build/views/summary.txt
	@cat build/views/summary.txt

# Curves of every corner, committed; drawn from build/views, so run make views first.
curves:
	$(PYTHON) scripts/plot_corners.py build/views doc/curves_corners.png $(VIEW_CORNERS)

# Model sweeps over band, temperature and trim at the trimmed code: each corner
# on the extracted core, then tt on the schematic, whose trim table is the
# committed one, all six at once, one core each; the CSVs go to build/sweeps
# and doc/sweeps.rst is written from them.
SWEEP_CORNERS := $(VIEW_CORNERS)
SWEEP_OUT     := build/signoff/sweeps

sweeps: all
	rm -rf build/sweeps $(SWEEP_OUT)
	@mkdir -p build/sweeps/schematic
	@for corner in $(SWEEP_CORNERS); do \
	    signoff sim $(OUTSIDE) sweeps --corner $$corner --out $(SWEEP_OUT)/$$corner \
	        > build/sweeps/$$corner.txt 2>&1 & \
	done; \
	signoff sim $(OUTSIDE) sweeps --corner tt --schematic --out $(SWEEP_OUT)/schematic \
	    > build/sweeps/schematic.txt 2>&1 & \
	wait
	@for corner in $(SWEEP_CORNERS); do \
	    runs=$(SWEEP_OUT)/$$corner/spec/sweeps/$$corner; \
	    cp $$runs/band_$$corner.csv $$runs/temperature_$$corner.csv $$runs/trim_$$corner.csv \
	       build/sweeps/ || { tail -20 build/sweeps/$$corner.txt; exit 1; }; \
	done
	runs=$(SWEEP_OUT)/schematic/spec/sweeps/tt; \
	cp $$runs/band_tt.csv $$runs/temperature_tt.csv $$runs/trim_tt.csv build/sweeps/schematic/ \
	    || { tail -20 build/sweeps/schematic.txt; exit 1; }
	$(PYTHON) scripts/record_sweeps.py build/sweeps doc/sweeps.rst $(SWEEP_CORNERS)

# Figure tables of the datasheet, from the last sign-off runs of make test and
# the runs of make supplies and make views.
datasheet:
	$(PYTHON) scripts/datasheet_tables.py doc/datasheet.rst

# What CI runs: the open list, the unit tests, then the whole sign-off.
test: all
	@echo "open items, signoff/pending:"; cat signoff/pending; echo
	$(PYTHON) -m pytest -q tests
	signoff run signoff/larlna_core.toml
	signoff run signoff/lna_sense.toml
	signoff run signoff/lna_esd.toml
	signoff run signoff/larlna.toml

clean:
	rm -rf build
