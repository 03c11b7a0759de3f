CELLS := ep_inv_x1 ep_nand2_x1 ep_tap ep_jamb_dff
CONFIG := signoff/epochsync.toml
# extracted for the FO4 second opinion in tests/meta.test
KIT_CELLS := sg13g2_inv_1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEF_HEADER := \# Written by make lef (layout/lef.tcl) from the Magic layout; edit layout/ instead.

export CELLS

# Runs one target and prints its wall time and CPU time. The CPU time is the user and system
# time of every process the target waited for, read from this shell's /proc entry.
cpu_seconds = awk -v hz=$$(getconf CLK_TCK) '{printf "%.0f", ($$14 + $$15 + $$16 + $$17) / hz}' /proc/$$$$/stat
timed = start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "step $(1): $$(( $$(date +%s) - start )) s wall, $$($(cpu_seconds)) s CPU"; exit $$status

.PHONY: all layout lef views extract lib verilog block block-sim hardening hardening-block unit signoff test clean

all: layout lef extract lib verilog block

# LAYOUT
layout: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: layout/%.tcl layout/lib.tcl
	@mkdir -p build/log
	CELLS=$* $(MAGIC) layout/build.tcl > build/log/layout_$*.txt 2>&1 || (cat build/log/layout_$*.txt; exit 1)
	@test -s $@ || (echo "layout: $@ was not written"; exit 1)

# LEF
lef: layout
	@mkdir -p build/lef build/log
	$(MAGIC) layout/lef.tcl > build/log/lef.txt 2>&1 || (cat build/log/lef.txt; exit 1)
	@for cell in $(CELLS); do \
	    test -s build/lef/$$cell.lef || { echo "lef: build/lef/$$cell.lef was not written"; exit 1; }; \
	    { echo "$(LEF_HEADER)"; cat build/lef/$$cell.lef; } > build/lef/$$cell.tmp && mv build/lef/$$cell.tmp build/lef/$$cell.lef; \
	done
	cp lef/ep_site.lef build/lef/ep_site.lef

extract: layout
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)

# LIBERTY AND VERILOG
# Liberty is characterised on the extracted netlists; Verilog is written from the committed lib/
lib: extract lef
	tclsh char/characterise.tcl -cells "$(CELLS)"

verilog:
	tclsh char/verilog.tcl -cells "$(CELLS)"

# Committed views are copies of the built ones. Verilog is rebuilt after the copy,
# because it reads the committed Liberty.
views: lef lib
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/$$cell.lef; done
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory verilog
	cp build/verilog/*.v verilog/

# BLOCK
# cdc_handshake on the committed typical Liberty and the LEF just built
BLOCK := block/cdc_handshake

block: lef
	@mkdir -p build/block build/log
	TMPDIR=/tmp yosys -q -l build/log/block_synth.txt -c $(BLOCK)/synth.tcl > /dev/null
	openroad -no_init -no_splash -exit $(BLOCK)/pnr.tcl > build/log/block_pnr.txt 2>&1 || (tail -40 build/log/block_pnr.txt; exit 1)
	$(MAGIC) $(BLOCK)/gds.tcl > build/log/block_gds.txt 2>&1 || (cat build/log/block_gds.txt; exit 1)
	@for file in synth.v final.odb final.def final.v final.gds cdc_handshake.mag; do \
	    test -s build/block/$$file || { echo "block: build/block/$$file was not written"; exit 1; }; \
	done
	@cat build/block/summary.txt

# The testbench on the RTL and on the routed netlist with the models in verilog/
block-sim:
	tclsh block/simulate.tcl

# Magic exits 0 on a missing script, so the script's presence is tested first
hardening: layout
	@test -f hardening/check.tcl || { echo "hardening: hardening/check.tcl is missing"; exit 1; }
	@mkdir -p build/hardening
	MAG_DIR=build/mag SPACING_REPORT=build/hardening/spacing.tsv $(MAGIC) hardening/check.tcl

# HR.5 on the routed block, which make block writes
hardening-block:
	@test -f hardening/check.tcl || { echo "hardening-block: hardening/check.tcl is missing"; exit 1; }
	MAG_DIR=build/mag BLOCK_MAG=build/block/cdc_handshake.mag BLOCK_DEF=build/block/final.def $(MAGIC) hardening/check.tcl

unit:
	tclsh tests/all.tcl

# Judges what is in build/ now; make test builds it first
signoff:
	signoff run $(CONFIG)

test:
	@$(call timed,layout)
	@$(call timed,lef)
	@$(call timed,extract)
	@$(call timed,lib)
	@$(call timed,verilog)
	@$(call timed,block)
	@$(call timed,block-sim)
	@$(call timed,hardening)
	@$(call timed,hardening-block)
	@$(call timed,unit)
	@$(call timed,signoff)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
