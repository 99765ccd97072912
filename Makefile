# kavcol build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kavcol_amp kavcol_caps kavcol_cds kavcol_bias kavcol_dac kavcol_cmp
NETLISTS := $(LEAVES:%=build/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kavcol_*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/kavcol_sar.sv rtl/kavcol_logic.sv

export ROOT := $(CURDIR)

.PHONY: all netlists logic layouts channel test unit sar signoff sizing r3 blocks clean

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
	cd build/vlnggen && ngspice vlnggen ../../rtl/kavcol_logic.sv ../../rtl/kavcol_sar.sv > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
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
BLOCK_BENCHES := op amp_gain amp_loop bias_channel caps_unit cds_switches cmp_decision cmp_inputs cmp_offset dac_groups dac_lsb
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
