# ourpulsebuck build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BUILD     := build
CONFIG    := signoff/ourpulsebuck.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists synth test test-rtl test-gates test-measure typical pulse-charge-mc sense-offset wake-records signoff plots clean

all: netlists synth cells

netlists: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@
	tclsh cells/wire_load.tcl $@ $(KIT_CELLS)
$(NETLISTS): cells/wire_load.tcl cells/wire_rule.tcl

# synthesise the sequencer onto kit cells and write it as SPICE
SYNTH := $(BUILD)/synth

synth: $(SYNTH)/sequencer.spice $(SYNTH)/sequencer_run.ic $(SYNTH)/sequencer_probes.spice $(SYNTH)/sequencer_flops.svh

$(SYNTH)/sequencer.spice: rtl/sequencer.sv synth/sequencer.tcl synth/netlist.tcl synth/write_spice.tcl
	@mkdir -p $(@D)
	SYNTH_OUT=$(@D) TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c synth/sequencer.tcl
	tclsh synth/write_spice.tcl $(@D)/sequencer.json sequencer $(KIT_CELLS) $@
$(SYNTH)/sequencer.spice: cells/wire_rule.tcl

# kit cells that the built netlists use, extracted from the kit's layouts
CELLS   := $(BUILD)/cells
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: cells
cells: $(CELLS)/cells.spice

$(CELLS)/cells.spice: $(SYNTH)/sequencer.spice $(NETLISTS) cells/extract.tcl
	@mkdir -p $(@D)
	@rm -f $@
	CELLS_OUT=$(@D) CELLS_FROM="$(SYNTH)/sequencer.spice $(NETLISTS)" \
	  magic -dnull -noconsole -rcfile $(MAGICRC) cells/extract.tcl < /dev/null > $(@D)/extract.log 2>&1
	@grep "^extract:" $(@D)/extract.log | tail -1
	@test -s $@

# flip-flop D and Q list for the gate-level step test
$(SYNTH)/sequencer_flops.svh: $(SYNTH)/sequencer.spice synth/write_flops.tcl
	tclsh synth/write_flops.tcl $(SYNTH)/sequencer.v $@ "en_sync[0]" "req_sync[0]"

# register bits of the RTL at rest in RUN
$(SYNTH)/sequencer_run.txt: rtl/sequencer.sv synth/sequencer_run_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $(@D)/sequencer_run_tb.vvp rtl/sequencer.sv synth/sequencer_run_tb.sv
	vvp -n $(@D)/sequencer_run_tb.vvp > $@.tmp
	@grep -q "^end of registers$$" $@.tmp
	@mv $@.tmp $@

# RUN preset and probe names, with the node names of the converter benches
$(SYNTH)/sequencer_run.ic $(SYNTH)/sequencer_probes.spice &: $(SYNTH)/sequencer.spice $(SYNTH)/sequencer_run.txt \
    spice/ourpulsebuck.spice benches/board.spice synth/netlist.tcl synth/write_preset.tcl
	tclsh synth/write_preset.tcl $(SYNTH)/sequencer.json sequencer $(SYNTH)/sequencer_run.txt \
	  $(SYNTH)/sequencer.spice spice/ourpulsebuck.spice benches/board.spice \
	  $(SYNTH)/sequencer_run.ic $(SYNTH)/sequencer_probes.spice

# project tests: RTL and gate netlist in Icarus, measurement scripts on known records
test: test-rtl test-gates test-preset test-measure

test-rtl:
	@mkdir -p $(BUILD)/tests
	iverilog -g2012 -Wall -o $(BUILD)/tests/sequencer_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	vvp -n $(BUILD)/tests/sequencer_tb.vvp | tee $(BUILD)/tests/sequencer_tb.log
	@grep -q "^[0-9]* passed, 0 failed" $(BUILD)/tests/sequencer_tb.log
	iverilog -g2012 -Wall -o $(BUILD)/tests/sequencer_reset_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_reset_tb.sv
	vvp -n $(BUILD)/tests/sequencer_reset_tb.vvp | tee $(BUILD)/tests/sequencer_reset_tb.log
	@grep -q "^unknown_outputs = 0$$" $(BUILD)/tests/sequencer_reset_tb.log

test-gates: synth
	@mkdir -p $(BUILD)/tests
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE_LEVEL -I$(SYNTH) -o $(BUILD)/tests/sequencer_gates.vvp \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
	  $(BUILD)/synth/sequencer.v tests/rtl/sequencer_tb.sv
	vvp -n $(BUILD)/tests/sequencer_gates.vvp | tee $(BUILD)/tests/sequencer_gates.log
	@grep -q "^[0-9]* passed, 0 failed" $(BUILD)/tests/sequencer_gates.log

# sequencer as kit transistors held in RUN by its preset, clock low
.PHONY: test-preset
test-preset: synth cells
	@mkdir -p $(BUILD)/tests
	tclsh tests/rtl/sequencer_preset.tcl $(SYNTH) $(BUILD)/tests/preset $(CELLS)/cells.spice | tee $(BUILD)/tests/sequencer_preset.log
	@grep -q "^[0-9]* passed, 0 failed" $(BUILD)/tests/sequencer_preset.log

test-measure:
	tclsh tests/measure/test_converter.tcl
	tclsh tests/measure/test_run_times.tcl
	tclsh tests/measure/test_pulse_charge_table.tcl
	tclsh tests/measure/test_wake_table.tcl

# converter at the typical corner, 10 and 50 mA
typical: all
	signoff sim $(CONFIG) steady --corner tt --at iload=10m,50m --samples 0

# pulse charge over 30 mismatch samples at tt, two runs at a time
MC_OUT := $(BUILD)/signoff/pulse_charge_mc
MC_JOBS ?= 2
pulse-charge-mc: netlists
	signoff sim $(CONFIG) pulse_gen --corner tt --samples 30 -j $(MC_JOBS) --out $(MC_OUT)
	python3 benches/measure/pulse_charge_table.py $(MC_OUT)/spec/values.csv doc/pulse_charge_mismatch.md

# wake runs to their end at every corner and load; CI stops them at the
# bench's minutes, so their figures are kept in doc/wake_records.md
WAKE_OUT := $(BUILD)/wake_records
WAKE_JOBS ?= 6
wake-records: all
	@mkdir -p $(WAKE_OUT)
	git describe --always --dirty --abbrev=7 > $(WAKE_OUT)/commit
	sed '/^name = "wake"$$/,/^minutes/ s/^minutes = .*/minutes = 150/' $(CONFIG) > $(WAKE_OUT)/ourpulsebuck.toml
	-signoff sim $(WAKE_OUT)/ourpulsebuck.toml wake -j $(WAKE_JOBS) --out $(WAKE_OUT)/runs
	tclsh benches/measure/wake_table.tcl $(WAKE_OUT)/runs/spec \
	  $(WAKE_OUT)/commit doc/wake_records.md

# sense pair offset on 100 mismatch copies a corner, through the kit header
# that signoff writes for the short unit_switch bench
OFFSET_OUT := $(BUILD)/sense_offset
sense-offset: netlists
	@mkdir -p $(OFFSET_OUT)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) unit_switch --corner $$corner --out $(OFFSET_OUT)/signoff_$$corner > /dev/null || exit 1; \
	  sed -n '1,/^\.include cells\.spice/p' $(OFFSET_OUT)/signoff_$$corner/spec/unit_switch/$$corner/run.sp \
	    | grep -v '^\.include cells\.spice' > $(OFFSET_OUT)/header_$$corner.spice; \
	  echo "corner $$corner"; \
	  python3 benches/blocks/sense_offset.py $(OFFSET_OUT)/header_$$corner.spice $(OFFSET_OUT)/signoff_$$corner/spice \
	    $(BUILD)/xschem/pulse_gen.spice 100 1 $(OFFSET_OUT)/$$corner || exit 1; \
	done

signoff: all
	signoff run $(CONFIG)

# datasheet plots from the steady records of the last signoff run
RUN ?= $(BUILD)/signoff/ourpulsebuck/spec/steady
plots:
	python3 doc/plots/steady_waveforms.py $(RUN)/tt_iload_10m/steady.dat doc/steady_10ma_tt.png "steady, 10 mA, tt, schematic: last 4 us"
	python3 doc/plots/steady_waveforms.py $(RUN)/tt_iload_50m/steady.dat doc/steady_50ma_tt.png "steady, 50 mA, tt, schematic: last 4 us"

clean:
	rm -rf $(BUILD)
