# Flow: tables, netlist, layout, tests and sign-off
SHELL    := /bin/bash
MAGICRC   = $(if $(PDK_ROOT),$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc,$(error \
              PDK_ROOT is not set: it names the directory that holds sky130A))
TCLSH    ?= tclsh

KIT       = $(if $(PDK_ROOT),$(PDK_ROOT)/sky130A,$(error \
              PDK_ROOT is not set: it names the directory that holds sky130A))
# bin/sucsize is not among them: it dispatches to the characteriser and
# gains other subcommands, which must not rebuild 60 table sets.
TABLE_SRC = lib/sucsize/characterise.tcl lib/sucsize/ngspice.tcl lib/sucsize/table.tcl

.PHONY: all netlist layout tables test signoff clean bench-tables passives mismatch check-tool check-layout pictures sizes noise-p1 loop-plot loop-study

all: sizes netlist layout signoff

# The quantizer sized again from the locked specification, the targets and
# the tables (sucsize size quantizer; doc/sizing.md, section Method) into
# build/size/sizes.tcl, with the predicted figures in build/size/report.txt.
# signoff's rebuilt check compares it with the committed
# designs/quantizer/sizes.tcl, so sizes that the tool no longer gives fail
# sign-off. It runs every time: its inputs include the 60 table sets.
sizes: tables
	mkdir -p build/size
	$(TCLSH) bin/sucsize size quantizer -out build/size/sizes.tcl -report build/size/report.txt

# The loop study (sucsize size loop; doc/loop.md, section Loop study): the
# OTA's requirements from the loop's own, into build/loop/requirements.tcl,
# with the study's report in build/loop/report.md. signoff's rebuilt check
# compares it with the committed designs/ota/requirements.tcl. It needs no
# tables; 96 records of 16384 decisions, one process (doc/budget.md,
# section Issue 22).
loop-study:
	mkdir -p build/loop
	$(TCLSH) bin/sucsize size loop -requirements designs/loop/requirements.tcl \
	  -out build/loop/requirements.tcl -report build/loop/report.md

# The schematic netlist, written from the committed topology and sizes
# (sucsize netlist). signoff's rebuilt check compares it with the committed
# designs/quantizer/quantizer.spice, so a schematic that was not written
# again after a change of sizes.tcl or topology.spice fails sign-off.
netlist: build/size/quantizer.spice

build/size/quantizer.spice: designs/quantizer/topology.spice designs/quantizer/sizes.tcl \
                            lib/sucsize/netlist.tcl lib/sucsize/sizes.tcl bin/sucsize
	$(TCLSH) bin/sucsize netlist -topology designs/quantizer/topology.spice \
	  -sizes designs/quantizer/sizes.tcl -out $@

layout: build/layout/quantizer.gds

# Connectivity from the schematic, every size from sizes.tcl (read with the
# tool's reader); the generator stops when the two disagree.
build/layout/quantizer.gds: layout/quantizer.tcl layout/lib.tcl $(wildcard layout/lib/*.tcl) designs/quantizer/quantizer.spice \
                            designs/quantizer/sizes.tcl lib/sucsize/sizes.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/quantizer.tcl </dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	test -s $@

# MOS tables: 60 sets (4 devices x 5 corners x 3 temperatures), one ngspice
# process each, nproc at once (doc/tables.md). The stamp is written only
# when every set was built. Then the passive tables and the mismatch
# coefficients (below).
tables: build/tables/mos.done passives mismatch

build/tables/mos.done: $(TABLE_SRC)
	@test -d $(KIT) || { echo "no kit at $(KIT)"; exit 1; }
	rm -f $@
	$(TCLSH) bin/sucsize characterise -out build/tables
	touch $@

test: tables
	$(TCLSH) tests/all.tcl

# Passive tables (res_high_po, cap_mim_m3_1 at res/cap low, nom, high; three
# ngspice processes) and mismatch coefficients (A_VT, A_beta; twelve
# processes). TABLES names the tables root, for a build elsewhere; JOBS, when
# set, bounds the ngspice processes at once (default: nproc).
TABLES  ?= build/tables
JOBS    ?=
PASSIVE_TABLES = $(foreach d,res_high_po cap_mim_m3_1,$(foreach c,low nom high,$(TABLES)/passive/$(d)_$(c).tsv))
passives: $(PASSIVE_TABLES)
$(PASSIVE_TABLES) &: lib/sucsize/passive.tcl lib/sucsize/ngspice.tcl signoff/quantizer.limits.toml
	$(TCLSH) bin/sucsize characterise -passives -out $(TABLES) $(if $(JOBS),-jobs $(JOBS))
mismatch: $(TABLES)/mismatch.tsv
$(TABLES)/mismatch.tsv: lib/sucsize/mismatch.tcl lib/sucsize/ngspice.tcl
	$(TCLSH) bin/sucsize characterise -mismatch -out $(TABLES) $(if $(JOBS),-jobs $(JOBS))

# Tool check (doc/sizing.md, section Tool check): every MOS of the
# schematic, gm, gds and cgg from the tables against an ngspice .op at 5
# corners x 3 temperatures (15 runs), and the sizes file's intent lines.
# It reads build/tables and does not depend on the tables target:
# signoff's fault check runs it in a copy of the project, which must not
# rebuild them; a missing table stops it with exit 2. JOBS bounds the
# ngspice processes.
check-tool:
	$(TCLSH) bin/sucsize check tool $(if $(JOBS),-jobs $(JOBS))

# Layout check: the matched pairs' centroids, their rows' end dummies and
# their tap rings, on the built GDS (doc/layout.md, section Layout check).
# KLayout's Python module: PYTHON_EXE where the machine sets it, else python3.
PYTHON ?= $(or $(PYTHON_EXE),python3)
check-layout: build/layout/quantizer.gds
	$(PYTHON) layout/check.py build/layout/quantizer.gds layout/quantizer.match

# The datasheet's pictures of the layout (doc/quantizer_layout.png, the
# whole block, and doc/quantizer_preamp.png, the preamplifier pair), drawn
# from the built GDS and its floorplan table by layout/picture.py.
pictures: build/layout/quantizer.gds
	$(PYTHON) layout/picture.py build/layout/quantizer.gds build/layout/quantizer.floorplan doc

signoff: netlist layout
	signoff run signoff/quantizer.toml

# The noise bench's P(1) cross-check, which gates nothing and so stays out of
# the sign-off's runs (doc/quantizer.md, section Noise bench): the bench with
# 20 decisions each side of the trip (p1_pairs), at the sign-off's 7 corners
# and 40 samples, into build/signoff/noise_p1 (spec/table.md, values.csv and
# each run's log). About 1,500 core-s.
noise-p1: netlist layout
	signoff sim signoff/quantizer.toml noise --at p1_pairs=20 --out build/signoff/noise_p1

# The loop note's spectrum plot (doc/loop.md, section Spectrum), from the
# committed record of the loop bench at tt (tests/cases/loop/extracted_tt.rec,
# copied from a sign-off run; tests/cases/loop/README names it): the power
# per bin from `sucsize fft -spectrum`, drawn by gnuplot.
loop-plot:
	mkdir -p build/loop
	$(TCLSH) bin/sucsize fft -spectrum build/loop/spectrum_tt.txt tests/cases/loop/extracted_tt.rec
	gnuplot -e "data='build/loop/spectrum_tt.txt'; out='doc/loop_spectrum_tt.png'" tools/loop_spectrum.gp

# Benchmark of the characteriser: all 60 sets rebuilt into a scratch folder
# (BENCH_TABLES_DIR, never build/tables), the characteriser's summary
# printed (processes, points, core-seconds, wall seconds, wall/floor), its
# per-set rows kept in BENCH_TABLES_DIR.tsv and the scratch folder removed.
# Fails when any set fails. BENCH_TABLES_OPTS passes options on, e.g. a subset:
#   make bench-tables BENCH_TABLES_OPTS='-devices nfet_01v8 -corners tt -temps 27'
BENCH_TABLES_DIR  ?= build/bench-tables
BENCH_TABLES_OPTS ?=
bench-tables:
	rm -rf $(BENCH_TABLES_DIR) $(BENCH_TABLES_DIR).tsv
	bin/sucsize characterise -out $(BENCH_TABLES_DIR) $(BENCH_TABLES_OPTS); \
	  rc=$$?; cp $(BENCH_TABLES_DIR)/bench.tsv $(BENCH_TABLES_DIR).tsv 2>/dev/null; \
	  rm -rf $(BENCH_TABLES_DIR); exit $$rc

clean:
	rm -rf build
