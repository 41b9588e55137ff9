CELLS = newt_and2_1 newt_xor2_1 newt_mux2_1 newt_dfrbp_1

# Cells whose layout a script writes beside the .mag
SCRIPTED = newt_and2_1 newt_xor2_1 newt_dfrbp_1

CONFIG = signoff/newt.toml
RUNS = build/runs

# Characterisation stops past this many ngspice runs. Each combinational
# cell and corner takes one deck per input slew for every input and side
# state that moves an output, one deck for every input and side state that
# moves none, and one for leakage. newt_and2_1 takes 13, newt_xor2_1 21 and
# newt_mux2_1 37. newt_dfrbp_1 takes 15 fixed decks a corner, and its
# constraint searches 721 decks over both corners, one a step for each
# start that the step runs.
CHARACTERISE_RUNS = 893

SHELL = /bin/bash
.SHELLFLAGS = -euo pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:
.SECONDEXPANSION:

SCHEMATICS = $(CELLS:%=build/schematic/%.spice)
LAYOUTS = $(SCRIPTED:%=build/layout/%.mag)
GDS = $(CELLS:%=build/gds/%.gds)
LEFS = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
REPORTS = build/reports/paper_example.md build/reports/generator_sweep.txt build/reports/kit_compare.md build/reports/and2_sizing.md build/reports/xor2_sizing.md build/reports/mux2_sizing.md
LIBERTY = build/lib/newt_tt_1p20V_25C.lib build/lib/newt_ss_1p08V_125C.lib
VERILOG = build/verilog/newt.v

SYNTH_SOURCES = $(wildcard synth/*.tcl)
MAGIC_SOURCES = $(wildcard magic/*)
TEMPLATE = tech/template.tcl
CHARACTERISER = char/characterise.tcl char/ngspice.tcl $(wildcard char/[a-z]*.tcl) tech/pins.tcl

# Every ngspice run appends a line to NEWT_RUN_LOG. Each stage has its own
# log, emptied when the stage starts, so a count covers one make run.
stage = NEWT_STAGE=$(1) NEWT_RUN_LOG=$(CURDIR)/$(RUNS)/$(1).txt
start = mkdir -p $(RUNS) && rm -f $(RUNS)/$(1).txt && : > $(RUNS)/$(1).txt

.PHONY: all test views-build views-start lib reports summary hardening signoff views clean kit

all: summary signoff

# Kit
kit:
	@if [[ -z "$${PDK_ROOT:-}" ]]; then echo "make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2" >&2; exit 1; fi
	@if [[ ! -d "$$PDK_ROOT/ihp-sg13g2" ]]; then echo "make: PDK_ROOT ($$PDK_ROOT) holds no ihp-sg13g2 folder" >&2; exit 1; fi

# Unit tests
# tests/char_check.test compares the built Liberty with a hand-written deck,
# so the tests need the characterised views.
test: kit lib
	$(call start,test)
	$(call stage,test) tclsh tests/all.tcl $(TESTS)

# Views
views-build: $(SCHEMATICS) $(LAYOUTS) $(GDS) $(LEFS) $(EXTRACTED)

# Order-only, so that it runs once before any view and forces no rebuild.
views-start: kit
	$(call start,views)

$(SCHEMATICS): build/schematic/%.spice: cells/$$*/cell.tcl cells/make_schematic.tcl $(SYNTH_SOURCES) | views-start
	$(call stage,views) tclsh cells/make_schematic.tcl $*

$(LAYOUTS): build/layout/%.mag: cells/$$*/draw_layout.tcl tech/draw.tcl | views-start
	mkdir -p $(@D)
	tclsh cells/$*/draw_layout.tcl $@

$(GDS): build/gds/%.gds: cells/$$*/$$*.mag $(MAGIC_SOURCES) $(TEMPLATE) | views-start
	$(call stage,views) magic/run.sh gds $*

$(LEFS): build/lef/%.lef: cells/$$*/$$*.mag $(MAGIC_SOURCES) $(TEMPLATE) | views-start
	$(call stage,views) magic/run.sh lef $*

$(EXTRACTED): build/extracted/%.spice: cells/$$*/$$*.mag cells/$$*/$$*.spice $(CONFIG) spec/newt.limits.toml | views-start
	$(call stage,views) signoff extract $(CONFIG) $*

# Liberty and Verilog
lib: $(LIBERTY) $(VERILOG)

$(LIBERTY) &: $(EXTRACTED) $(LEFS) $(CHARACTERISER) $(CELLS:%=cells/%/cell.tcl) $(SYNTH_SOURCES) spec/newt.limits.toml | kit
	$(call start,char)
	$(call stage,char) tclsh char/characterise.tcl -runs $(CHARACTERISE_RUNS) $(CELLS)

$(VERILOG): build/lib/newt_tt_1p20V_25C.lib verilog/make_verilog.tcl char/liberty_reader.tcl
	mkdir -p $(@D)
	tclsh verilog/make_verilog.tcl $< $@

# Reports
reports: $(REPORTS)

build/reports/paper_example.md: study/paper_example.tcl study/report.tcl $(SYNTH_SOURCES)
	tclsh study/paper_example.tcl

build/reports/kit_compare.md: study/kit_compare.tcl study/report.tcl char/liberty_reader.tcl $(LIBERTY)
	tclsh study/kit_compare.tcl

build/reports/and2_sizing.md: study/and2_sizing.tcl study/bench.tcl study/report.tcl cells/newt_and2_1/cell.tcl $(SYNTH_SOURCES) char/ngspice.tcl char/liberty_reader.tcl | kit
	$(call start,sizing)
	$(call stage,sizing) tclsh study/and2_sizing.tcl

build/reports/xor2_sizing.md: study/xor2_sizing.tcl study/bench.tcl study/report.tcl cells/newt_xor2_1/cell.tcl $(SYNTH_SOURCES) char/ngspice.tcl char/liberty_reader.tcl | kit
	$(call start,xor2-sizing)
	$(call stage,xor2-sizing) tclsh study/xor2_sizing.tcl

build/reports/mux2_sizing.md: study/mux2_sizing.tcl study/bench.tcl study/report.tcl cells/newt_mux2_1/cell.tcl $(SYNTH_SOURCES) $(TEMPLATE) char/ngspice.tcl char/liberty_reader.tcl | kit
	$(call start,mux2-sizing)
	$(call stage,mux2-sizing) tclsh study/mux2_sizing.tcl

# make test writes this report as well, so after make test it is current
build/reports/generator_sweep.txt: tests/sweep.test tests/cases/paper_example_split.sp $(SYNTH_SOURCES) char/ngspice.tcl | kit
	$(call start,sweep)
	$(call stage,sweep) tclsh tests/all.tcl tests/sweep.test

# Size, devices and wiring of each cell
summary: views-build
	tclsh cells/summary.tcl $(CELLS)

# Tap distance and node spacing of each cell
hardening: kit
	tclsh hard/hardening.tcl -out build/hard $(CELLS)

# Sign-off
signoff: views-build lib reports
	$(call start,signoff)
	$(call stage,signoff) signoff run $(CONFIG)

# Committed views
views: $(SCHEMATICS) $(LAYOUTS) $(LEFS) $(LIBERTY) $(VERILOG) $(REPORTS)
	for cell in $(CELLS); do \
		cp build/schematic/$$cell.spice cells/$$cell/$$cell.spice; \
		cp build/lef/$$cell.lef lef/$$cell.lef; \
	done
	for cell in $(SCRIPTED); do \
		cp build/layout/$$cell.mag cells/$$cell/$$cell.mag; \
	done
	mkdir -p lib
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/newt.v
	cp $(REPORTS) reports/

clean:
	rm -rf build
