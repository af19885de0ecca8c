# ============================================================================
# Makefile  khastack build, simulation and test targets
# ============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)
BUILD      := build
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES     := $(basename $(notdir $(wildcard cells/*.sch)))
LEAF_NETS  := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all cells vvp synth layout picture seq-check lsu-check crossings pattern-crossings tsae-early tsae-early-record sim test clean

all: cells vvp synth layout

# ---- leaf netlists from xschem
cells: $(LEAF_NETS)

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	cd $(BUILD)/cells && $(XSCHEM) -o $(CURDIR)/$(BUILD)/cells --netlist_filename $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# ---- column layout from its Magic script
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/column.gds

$(BUILD)/layout/column.gds: layout/column.tcl
	@mkdir -p $(BUILD)/layout
	$(MAGIC) layout/column.tcl > $(BUILD)/layout/magic.log 2>&1
	@! grep -B2 -A2 'Error parsing' $(BUILD)/layout/magic.log
	@test -s $@ || { echo "layout/column.tcl wrote no GDS"; exit 1; }

# ---- picture of the built layout for the datasheet (committed)
picture: doc/column_layout.png

doc/column_layout.png: $(BUILD)/layout/column.gds layout/picture.py
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -rd png=$@ -r layout/picture.py
	@test $$(stat -c %s $@) -lt 200000 || { echo "$@ is over 200 kB"; exit 1; }

# ---- sequencer: RTL for d_cosim, kit cells for the sleep bench
SEQ_RTL    := rtl/seq.sv
KIT_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

vvp: $(BUILD)/seq/seq.vvp

$(BUILD)/seq/seq.vvp: $(SEQ_RTL)
	@mkdir -p $(BUILD)/seq
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s seq $(SEQ_RTL) \
	  $(KIT_HD)/primitives.v $(KIT_HD)/sky130_fd_sc_hd.v

synth: $(BUILD)/seq/seq_cells.spice

$(BUILD)/seq/seq_cells.spice: $(SEQ_RTL) rtl/synth.tcl rtl/seq2spice.tcl
	@mkdir -p $(BUILD)/seq
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl
	tclsh rtl/seq2spice.tcl $(BUILD)/seq/seq_syn.v $@

seq-check: $(SEQ_RTL) rtl/seq_check.sv
	@mkdir -p $(BUILD)/seq
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $(BUILD)/seq/seq_check.vvp -s seq_check \
	  rtl/seq_check.sv $(SEQ_RTL) $(KIT_HD)/primitives.v $(KIT_HD)/sky130_fd_sc_hd.v
	@mkdir -p doc/records
	{ echo "# written by make seq-check (RTL in Icarus)"; vvp -n $(BUILD)/seq/seq_check.vvp; } | tee doc/records/seq-check.txt

lsu-check: cells
	@mkdir -p doc/records
	cd $(BUILD) && ngspice -b $(CURDIR)/benches/lsu_check.sp 2>&1 | tee $(CURDIR)/doc/records/lsu-check.log
	{ echo "# written by make lsu-check (schematic lsu, ss, 0 C)"; \
	  grep -E '^(---- [a-z]|power-up|delay|IN high|static current)' doc/records/lsu-check.log; } > doc/records/lsu-check.txt
	rm -f doc/records/lsu-check.log

# ---- benches at the crossings of the ranges
# A run that fails is written down, and the make fails after the record is
# written. The record is the .md beside the configuration. The third argument
# is & to start every run at once, or ; for one at a time.
LIMITS     := signoff/khastack.limits.toml signoff/khastack.toml signoff/column.toml

define run_crossings
	rm -rf $(BUILD)/$(1)
	@mkdir -p $(BUILD)/$(1)
	date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/$(1)/started
	tclsh benches/crossings.tcl runs $(2) > $(BUILD)/$(1)/runs
	@TIMEFORMAT='cpu = %U s'; while read bench corner; do { \
	  out=$(BUILD)/$(1)/$$bench.$$corner; log=$$out.log; \
	  { time signoff sim $(2) $$bench --corner $$corner --samples 0 --out $$out < /dev/null; } > $$log 2>&1; \
	  echo "exit = $$?" >> $$log; \
	  grep -s '^\* .*, extracted by Magic$$' $$out/spec/$$bench/$$corner/cells.spice >> $$log; \
	  echo "---- $$bench $$corner"; grep "^$$bench $$corner: " $$log || tail -3 $$log; \
	} $(3) done < $(BUILD)/$(1)/runs; wait
	tclsh benches/crossings.tcl record $(2) $(BUILD)/$(1) $(basename $(2)).md $(LIMITS)
endef

# Short benches of every block at eight crossings
crossings: all
	$(call run_crossings,crossings,doc/records/crossings.toml,;)

# The whole pattern bench at the two crossings that bound mid_reads, both at
# once, about 50 CPU minutes a run
pattern-crossings: all
	$(call run_crossings,pattern_crossings,doc/records/pattern_crossings.toml,&)

# ---- reads at the earliest sense strobe, 20 mismatch samples at two corners
# The access bench with TSAE at 00. The record keeps signoff's own lines and
# each sample's read errors, strobe splits and access time from its log.
TSAE_EARLY   := $(BUILD)/tsae_early
TSAE_CORNERS := tt tt_vdd_high_vddh_low

tsae-early: all
	rm -rf $(TSAE_EARLY)
	@mkdir -p $(TSAE_EARLY)
	sed 's/^rts0 tsae0 vdd 1k$$/rts0 tsae0 0   1k/' benches/access.sp > $(TSAE_EARLY)/access.sp
	@grep -q '^rts0 tsae0 0   1k$$' $(TSAE_EARLY)/access.sp || { echo "benches/access.sp has no TSAE0 tie to edit"; exit 1; }
	date -u '+%Y-%m-%d %H:%M UTC' > $(TSAE_EARLY)/started
	@status=0; for corner in $(TSAE_CORNERS); do \
	  signoff sim doc/records/tsae_early.toml access --corner $$corner --samples 20 -j 2 \
	    --out $(TSAE_EARLY)/$$corner < /dev/null > $(TSAE_EARLY)/$$corner.log 2>&1 || status=1; \
	done; $(MAKE) --no-print-directory tsae-early-record; exit $$status

tsae-early-record:
	@test -s $(TSAE_EARLY)/started || { echo "no run in $(TSAE_EARLY)"; exit 1; }
	@{ echo "# Reads at the earliest sense strobe"; echo; \
	  echo "Written by \`make tsae-early\` from the run started $$(cat $(TSAE_EARLY)/started). The access bench ran with"; \
	  echo "TSAE at 00 and 20 seeded mismatch samples at each corner of \`doc/records/tsae_early.toml\`, by"; \
	  echo "\`signoff sim doc/records/tsae_early.toml access --corner CORNER --samples 20 -j 2\` (schematic"; \
	  echo "leaves, extracted column). Each section gives signoff's own lines, then each sample's figures"; \
	  echo "as its ngspice log printed them. This record is not a sign-off, and CI does not run it."; \
	  for corner in $(TSAE_CORNERS); do \
	    echo; echo "## $$corner"; echo; echo '```'; cat $(TSAE_EARLY)/$$corner.log; echo; \
	    for sample in $$(seq 1 20); do \
	      log=$(TSAE_EARLY)/$$corner/spec/access/$${corner}_sample_$$sample/run.log; \
	      echo "sample $$sample: $$(grep -E '^(errors|t_access_ns|split_sae_hi_mv|split_sae_lo_mv) = ' $$log 2>/dev/null | tr '\n' ' ')"; \
	    done; echo '```'; \
	  done; } > doc/records/tsae_early.md

# ---- pattern bench at typical
sim: all
	signoff sim signoff/khastack.toml pattern --corner tt

# ---- what CI runs
# A whole-macro run holds about 3.4 GB, so seven at once all but fill 24 GB
# (131 MB was left with seven sleep runs, notes/huge_pages.md). The
# macro's sign-off takes those seven cores. On the eighth, one after
# another, run the burst bench's sign-off, the project's tests and the other
# configurations. The burst run comes first: it ends within about half an
# hour, while the macro's seven hold the five pattern runs (about 3 GB each),
# the access runs (1.45 GB) and the short benches, and before its sleep runs
# (about 3.4 GB each) fill memory about an hour in (notes/burst_config.md).
# Their output is printed when the macro's sign-off has ended.
# For every target, glibc backs ngspice's heap with transparent huge pages,
# which cut the time of a whole-macro run and change no figure.
JOBS       ?= 7
MACRO      := signoff/khastack.toml
BURST      := signoff/burst.toml
SIDE       := $(filter-out $(MACRO) $(BURST),$(CONFIGS))
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

test: all
	@mkdir -p $(BUILD)/test
	@status=0; \
	{ side=0; signoff run $(BURST) -j 1 || side=1; tclsh tests/run.tcl || side=1; \
	  for config in $(SIDE); do signoff run $$config -j 1 || side=1; done; exit $$side; \
	} > $(BUILD)/test/side.log 2>&1 & pid=$$!; \
	signoff run $(MACRO) -j $(JOBS) || status=1; \
	wait $$pid || status=1; \
	echo "---- $(BURST), tests and $(SIDE)"; cat $(BUILD)/test/side.log; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
