# WEAKTEL flow
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := weaktel_bias weaktel_cbias weaktel_tele weaktel_cmfb
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/weaktel.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout core macro extract fault-patches layout-png schematic-png model-test test signoff headroom startup-slow cmerr-nominal records crossings datasheet-records plots clean

all: netlists

# xschem needs a HOME with .xschem, and memory undo so that parallel runs do not collide
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt in $@"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# Drawn cells, the macro last, and its LEF. The cells share the kit's generated device cells in
# build/layout (equal parameters give one cell of one name), and Magic loads a parent against the
# time stamps of the device cells that it was drawn with, so every cell is drawn again together
# and a partial rebuild never mixes them. Magic keeps going after a script error, so each log is
# searched for one.
LAYOUT_CELLS := weaktel_core weaktel_bias weaktel_cbias weaktel
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

$(LAYOUTS) &: $(LAYOUT_CELLS:%=layout/%.tcl) layout/draw.tcl
	rm -rf build/layout build/lef && mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "magic: layout/$$cell.tcl"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1); \
	  ! grep -B2 -A8 '^Error' build/layout/$$cell.log && grep "^$$cell:" build/layout/$$cell.log \
	    && test -s build/layout/$$cell.mag || { rm -rf build/layout/*.gds build/lef; exit 1; }; \
	done

build/netlist/weaktel_core.spice: build/netlist/weaktel_tele.spice build/netlist/weaktel_cmfb.spice spice/weaktel_core.spice
	cat $^ > $@

core: netlists layout build/netlist/weaktel_core.spice

build/netlist/weaktel.spice: build/netlist/weaktel_bias.spice build/netlist/weaktel_cbias.spice build/netlist/weaktel_core.spice spice/weaktel.spice
	cat $^ > $@

build/lef/weaktel.lef: build/layout/weaktel.gds
	@test -s $@ || { echo "layout/weaktel.tcl wrote no $@"; exit 1; }

macro: core build/lef/weaktel.lef build/netlist/weaktel.spice

# Pictures of the drawn core and macro for the documents
layout-png: layout
	for cell in weaktel_core weaktel; do \
	  klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

# Pictures of the leaf schematics for the datasheet. xschem prints SVG in batch (its PNG print
# needs a display), and ImageMagick converts that. The bias sheet is twice as wide as the others.
SCHEMATIC_PNGS := $(CELLS:%=doc/schematics/%.png)
SCHEMATIC_WIDTH = $(if $(filter weaktel_bias,$*),3600,1800)

schematic-png: $(SCHEMATIC_PNGS)

doc/schematics/%.png: xschem/%.sch tools/schematic_png.tcl
	@mkdir -p build/schematics doc/schematics $${HOME:-/tmp}/.xschem
	rm -f build/schematics/$*.svg
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print svg build/schematics/$*.svg $(SCHEMATIC_WIDTH) 1200; xschem exit closewindow force' $<
	@test -s build/schematics/$*.svg || { echo "xschem printed no build/schematics/$*.svg"; exit 1; }
	tclsh tools/schematic_png.tcl build/schematics/$*.svg $@

# Planted-fault patches, written again against the current schematics and layout script
fault-patches:
	bash tools/fault_patches.sh

# Extracted core and macro, which the nodeset test reads
extract: core macro
	signoff extract signoff/weaktel_core.toml weaktel_core
	signoff extract signoff/weaktel_macro.toml weaktel
	@test -s build/extracted/weaktel_core.spice
	@test -s build/extracted/weaktel.spice

# The real-number model's self-checking testbench in Icarus
MODEL_SOURCES := model/weaktel.sv model/weaktel_loop.sv

model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/weaktel_tb.vvp $(MODEL_SOURCES) model/weaktel_tb.sv
	vvp -n build/model/weaktel_tb.vvp | tee build/model/weaktel_tb.log
	@grep -q '^model testbench: \([0-9]*\) checks, \1 passed$$' build/model/weaktel_tb.log

test: netlists extract model-test
	tclsh tests/all.tcl

signoff: netlists core macro
	signoff run signoff/weaktel_core.toml
	signoff run signoff/weaktel_macro.toml
	signoff run $(CONFIG)

# Benches with no row of their own, which signoff run leaves out; each prints its figures at
# the three corners and fails when a run gives no value
CORNERS := tt,ss,ff

headroom: macro
	signoff sim $(CONFIG) headroom --corner $(CORNERS) --schematic

startup-slow: macro
	signoff sim $(CONFIG) startup_slow --corner $(CORNERS)

cmerr-nominal: macro
	signoff sim $(CONFIG) cmerr_nominal --corner $(CORNERS)

records: headroom startup-slow cmerr-nominal

# Crossings run, outside CI. Each case is BENCH@CROSSING@VCM_REF, one signoff sim run of a bench
# at a corner of benches/crossings.toml, and headroom sets VCM_REF itself. The record is written
# from the run folders before the target fails on a case whose signoff sim failed.
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_RECORD := doc/crossings.md
CROSSINGS_RUNS := build/crossings
CROSSINGS_JOBS := 4
CROSSINGS := slow_cold fast_hot_1v62 slow_rc_low fast_rc_high
CROSSINGS_BENCHES := buffer cmfb loopgain startup cmloop swing
CROSSINGS_LEVELS := 0.9 1.1
CROSSINGS_CASES := $(foreach crossing,$(CROSSINGS),\
  $(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_LEVELS:%=$(bench)@$(crossing)@%)) headroom@$(crossing)@own)

# headroom needs the schematics for its device probes
crossings_case = $(subst @, ,$1)
crossings_command = signoff sim $(CROSSINGS_CONFIG) $(word 1,$(crossings_case)) --corner $(word 2,$(crossings_case)) \
  $(if $(filter own,$(word 3,$(crossings_case))),--schematic,--at vcm_ref=$(word 3,$(crossings_case))) \
  --samples 0 -j 1 --out $(CROSSINGS_RUNS)/$1

crossings: macro
	rm -rf $(CROSSINGS_RUNS)
	@$(MAKE) --no-print-directory -j $(CROSSINGS_JOBS) $(CROSSINGS_CASES:%=$(CROSSINGS_RUNS)/%.exit)
	tclsh tools/crossings.tcl $(CROSSINGS_RUNS) $(CROSSINGS_RECORD) $(CROSSINGS_CASES)

# A case keeps going when signoff sim fails, so that every case runs, and leaves its command,
# console and exit status beside its run folder for the record
$(CROSSINGS_RUNS)/%.exit:
	@mkdir -p $(@D)
	@echo '$(strip $(call crossings_command,$*))' | tee $(CROSSINGS_RUNS)/$*.command
	@$(call crossings_command,$*) > $(CROSSINGS_RUNS)/$*.log 2>&1; echo $$? > $@

# Datasheet sweeps, outside CI. Each runs one bench of benches/datasheet.toml at tt, ss and ff and
# writes its record in doc/records/; a sweep with a failed run or a missing value still writes
# the record, then fails. datasheet-records runs them all, one after the other.
DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_RUNS := build/datasheet
DATASHEET_RECORDS := doc/records
DATASHEET_SWEEPS := swing slew offset rejection noisespec startup trimsweep loopgain cmfb
DATASHEET_TARGETS := $(DATASHEET_SWEEPS:%=datasheet-%)

.PHONY: $(DATASHEET_TARGETS)

$(DATASHEET_TARGETS): datasheet-%: macro
	tclsh tools/datasheet.tcl run $(DATASHEET_CONFIG) $* $(DATASHEET_RUNS) $(DATASHEET_RECORDS)

datasheet-records: macro
	@status=0; for sweep in $(DATASHEET_SWEEPS); do \
	  $(MAKE) --no-print-directory datasheet-$$sweep || status=1; \
	done; exit $$status

# Datasheet plots from the sweep runs in build/datasheet (make datasheet-records first); needs gnuplot
PLOT_DATA := $(foreach corner,tt ss ff,\
  $(DATASHEET_RUNS)/loopgain/spec/loopgain/$(corner)/loop_trimmed.txt \
  $(DATASHEET_RUNS)/trimsweep/spec/trimsweep/$(corner)/trim.txt \
  $(DATASHEET_RUNS)/cmfb/spec/cmfb/$(corner)/cmfb.txt \
  $(DATASHEET_RUNS)/noisespec/spec/noisespec/$(corner)/noise.txt \
  $(DATASHEET_RUNS)/startup/spec/startup/$(corner)/startup.txt)

plots:
	@command -v gnuplot >/dev/null || { echo "make plots needs gnuplot"; exit 1; }
	@for file in $(PLOT_DATA); do test -s $$file || { echo "no $$file: make datasheet-records first"; exit 1; }; done
	@mkdir -p doc/plots
	gnuplot -e "runs='$(DATASHEET_RUNS)'; out='doc/plots'" tools/plots.gp
	@for file in doc/plots/*.png; do \
	  size=$$(wc -c < $$file); test $$size -lt 100000 || { echo "$$file is $$size bytes, over 100 kB"; exit 1; }; \
	done

clean:
	rm -rf build
