# kavcol build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kavcol_amp kavcol_caps kavcol_cds kavcol_bias kavcol_dac kavcol_cmp
NETLISTS := $(LEAVES:%=build/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kavcol_*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONTROL_RTL := rtl/kavcol_control.sv rtl/kavcol_sar.sv rtl/kavcol_sequencer.sv
RTL := rtl/kavcol_logic.sv $(CONTROL_RTL)

export ROOT := $(CURDIR)

.PHONY: all netlists logic layouts channel test unit sar logic_bench flow signoff sizing r3 blocks clean

all: netlists logic layouts

netlists: $(NETLISTS)

# subcircuit netlist from the schematic
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no subcircuit $*"; exit 1; }

# layout from its Magic script, which writes build/layout/CELL.gds
layouts: $(LAYOUTS)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "magic $<"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -n 30 $*.log; exit 1; }
	@test -s $@ || { echo "layout script $< wrote no $@"; exit 1; }

# logic compiled by Verilator for the co-simulation
# vlnggen names its library after a .v source only, so the one it builds from the
# SystemVerilog sources comes out as .so and is renamed. The top module comes first,
# because Verilator takes its timescale for the modules after it.
logic: build/kavcol_logic.so
build/kavcol_logic.so: $(RTL)
	@rm -rf build/vlnggen
	@mkdir -p build/vlnggen
	cd build/vlnggen && ngspice vlnggen $(RTL:%=../../%) > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	@test -s build/vlnggen/.so || { echo "vlnggen wrote no library, see build/vlnggen/vlnggen.log"; exit 1; }
	mv build/vlnggen/.so $@

# whole-channel bench at the typical corner
channel: all
	signoff sim signoff/kavcol.toml channel --corner tt

# project tests, then sign-off of every configuration
test: unit sar signoff

unit:
	$(PYTHON) -m pytest -v tests

sar: build/kavcol_sar_tb
	@echo "SAR testbench"
	@vvp -n build/kavcol_sar_tb | tee build/kavcol_sar_tb.log
	@grep -q ' 0 failed' build/kavcol_sar_tb.log

build/kavcol_sar_tb: rtl/kavcol_sar.sv tb/kavcol_sar_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# reset test and testbench of the logic top in Icarus, run by signoff's logic bench
logic_bench: build/kavcol_reset_tb build/kavcol_logic_tb
	@echo "reset test"
	@vvp -n build/kavcol_reset_tb > build/kavcol_reset_tb.log 2>&1; status=$$?; \
	  cat build/kavcol_reset_tb.log; \
	  test $$status -eq 0 || { echo "reset test: vvp exited with status $$status"; exit 1; }; \
	  grep -Eq '^unknown_outputs = [0-9]+$$' build/kavcol_reset_tb.log || { echo "reset test: no unknown_outputs figure"; exit 1; }
	@echo "logic testbench"
	@vvp -n build/kavcol_logic_tb > build/kavcol_logic_tb.log 2>&1; status=$$?; \
	  cat build/kavcol_logic_tb.log; \
	  test $$status -eq 0 || { echo "logic testbench: vvp exited with status $$status"; exit 1; }; \
	  grep -Eq '^failures = [0-9]+$$' build/kavcol_logic_tb.log || { echo "logic testbench: no failures figure, the run did not reach its end"; exit 1; }

# The testbench comes first, so that the logic takes its timescale.
build/kavcol_reset_tb: tb/kavcol_reset_tb.sv $(CONTROL_RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# The directed cases' offsets come from the model's reset levels, in a run of the
# testbench's first module before the rest of it is compiled.
build/kavcol_logic_levels.svh: tb/kavcol_logic_tb.sv model/kavcol_channel.sv
	@mkdir -p build
	iverilog -g2012 -DKAVCOL_LOGIC_LEVELS -s kavcol_logic_levels -o build/kavcol_logic_levels $^
	@rm -f $@
	@vvp -n build/kavcol_logic_levels +levels=$@.part > build/kavcol_logic_levels.log 2>&1 || { cat build/kavcol_logic_levels.log; exit 1; }
	@test -s $@.part || { cat build/kavcol_logic_levels.log; echo "logic testbench: no directed levels written"; exit 1; }
	@mv $@.part $@

build/kavcol_logic_tb: tb/kavcol_logic_tb.sv $(CONTROL_RTL) model/kavcol_channel.sv build/kavcol_logic_levels.svh
	iverilog -g2012 -I build -s kavcol_logic_tb -o $@ $(filter %.sv,$^)

# logic through the stock OpenROAD flow, in build/flow
flow:
	bash flow/flow.sh

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build

# RST gate level sensitivity of the loop and noise figures, outside CI
r3: all
	$(PYTHON) tools/r3_sensitivity.py

# gm/ID sweep and load choice, outside CI
sizing:
	$(PYTHON) sizing/gmid.py all --plots doc/img

# block decks at the five corners and the crossings, outside CI
BLOCKS_CONFIG := benches/blocks/kavcol_blocks.toml
BLOCK_BENCHES := op amp_gain amp_loop bias_channel caps_unit cds_switches cmp_decision cmp_inputs cmp_offset cmp_sweep dac_groups dac_lsb dac_settling
BLOCK_RUNS := tt ss_cold ss_hot ff_cold ff_hot ff_hot@vdd=1.7 ss_cold@vdd=1.9 ss_cold_rc_low ff_hot_rc_high

blocks: all
	$(MAKE) $(BLOCK_BENCHES:%=build/blocks/%.log)
	cat $(BLOCK_BENCHES:%=build/blocks/%.log) > doc/runs/blocks.log
	@echo "blocks: figures in doc/runs/blocks.log"

build/blocks/%.log: FORCE
	@mkdir -p build/blocks
	@rm -f $@
	@for run in $(BLOCK_RUNS); do \
	  corner=$${run%%@*}; at=$${run#*@}; \
	  if [ "$$at" = "$$run" ]; then at=""; else at="--at $$at"; fi; \
	  echo "blocks: $* at $$corner $$at"; \
	  signoff sim $(BLOCKS_CONFIG) $* --corner $$corner $$at > $@.run 2>&1 || { cat $@.run; exit 1; }; \
	  grep -v '^Not a sign-off' $@.run >> $@; \
	done

FORCE:

# Records on the real-number model at the five corners, outside CI
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RECORD_PARAMETERS := $(RECORD_CORNERS:%=build/records/%/kavcol_model_parameters.svh)
RECORD_SOURCES := tools/records.py tb/kavcol_record_tb.sv model/kavcol_channel.sv $(CONTROL_RTL)

.PHONY: records record_parameters record_trim record_linearity record_ibias

records: record_trim record_linearity record_ibias

record_parameters: $(RECORD_PARAMETERS)

record_trim: $(RECORD_PARAMETERS) $(RECORD_SOURCES)
	$(PYTHON) tools/records.py trim $(RECORD_CORNERS)

record_linearity: $(RECORD_PARAMETERS) $(RECORD_SOURCES)
	$(PYTHON) tools/records.py linearity $(RECORD_CORNERS)

record_ibias: $(RECORD_PARAMETERS) $(RECORD_SOURCES)
	$(PYTHON) tools/records.py ibias $(RECORD_CORNERS)

# Take the parameters at one corner from the model bench and keep them with the records.
# The bench runs with a run folder of its own, because signoff empties a bench's default
# folder at the start of every run, whatever the corner.
build/records/%/kavcol_model_parameters.svh: $(NETLISTS) $(LAYOUTS) spice/kavcol_channel.spice benches/model.py benches/read.inc model/kavcol_channel.sv model/kavcol_read_tb.sv
	@mkdir -p build/records/$*
	@rm -f $@
	@echo "records: model bench at $*"
	@signoff sim signoff/kavcol.toml model --corner $* --out build/records/$*/signoff > build/records/$*/model.log 2>&1; status=$$?; \
	  cat build/records/$*/model.log; \
	  test $$status -eq 0 || { echo "records: model bench at $* exited with status $$status"; exit 1; }
	@grep -q 'at $*\.$$' build/records/$*/signoff/spec/model/$*/kavcol_model_parameters.svh || { echo "records: no parameters for $* from the model bench"; exit 1; }
	cp build/records/$*/signoff/spec/model/$*/kavcol_model_parameters.svh $@
