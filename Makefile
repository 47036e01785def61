CELLS := zh33_inv_1 zh33_schmitt_inv_1 zh33_schmitt_nand2_1 zh33_rnand2_c0y1_1 zh33_nand2_1 zh33_nor2_1 zh33_buf_2 zh33_rnand2_c1y0_1 zh33_tiehi_1 zh33_tielo_1 zh33_tap_1 zh33_fill_1 zh33_fill_2
CHAR_CELLS := zh33_inv_1 zh33_schmitt_inv_1 zh33_schmitt_nand2_1 zh33_rnand2_c0y1_1 zh33_nand2_1 zh33_nor2_1 zh33_buf_2 zh33_rnand2_c1y0_1 zh33_tiehi_1 zh33_tielo_1
CORNERS := tt_025C_3v30 tt_n40C_3v30 tt_125C_3v30 ss_n40C_3v30 ss_125C_3v30

# python steps run in the project's environment, where setup installs z3
export PATH := $(CURDIR)/.venv/bin:$(PATH)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
NETLISTS := $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice)
LIBS := $(foreach corner,$(CORNERS),build/lib/zh33__$(corner).lib)

.PHONY: all setup views extract lib specify block block-doc signoff update test clean

all: views lib netlist block signoff

setup:
	sh tools/setup.sh

# physical views
views: build/lef/zh33_site.lef build/views.stamp

build/lef/zh33_site.lef: tech/rules.tcl tech/site_lef.tcl
	tclsh tech/site_lef.tcl $@

build/views.stamp: $(MAGS) tech/rules.tcl magic/views.tcl magic/frame.tcl
	mkdir -p build
	$(MAGIC) magic/views.tcl $(CELLS) > build/views.log 2>&1 || { cat build/views.log; exit 1; }
	grep '^views:' build/views.log
	touch $@

# extraction for characterisation, by the sign-off tool
extract: $(NETLISTS)

build/extracted/%.spice: build/views.stamp $(wildcard cells/*/*.spice)
	signoff extract signoff/zh33.toml $*

# liberty, one ngspice session a corner
lib: $(LIBS)

build/lib/zh33__%.lib: $(NETLISTS) char/*.tcl signoff/zh33.limits.toml
	tclsh char/char.tcl --corner $* --netlists build/extracted --out build/lib

specify: build/lib/zh33__tt_025C_3v30.lib
	tclsh char/specify.tcl $<

signoff: views lib block
	signoff run signoff/zh33.toml

# copy freshly built views over the committed ones
update: views lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	tclsh char/specify.tcl lib/zh33__tt_025C_3v30.lib

test:
	sh tools/test.sh

clean:
	rm -rf build

# threshold study, one ngspice process a corner, in build/threshold_study
STUDY_NETLISTS := $(foreach cell,zh33_inv_1 zh33_schmitt_inv_1 zh33_schmitt_nand2_1,build/extracted/$(cell).spice)

.PHONY: threshold-study hold performance holding datasheet

threshold-study: $(STUDY_NETLISTS)
	python3 benches/threshold_study.py --netlists build/extracted

# widths of the pass device in the sizing table of the datasheet, um
PASS_SIZES := 1,1.2,1.3,1.4,1.6,2

# how long zh33_rnand2_c0y1_1 and its twin hold Y under 10 ns, 100 ns and 1 us glitches, in build/glitch_hold
HOLD_NETLISTS := build/extracted/zh33_rnand2_c0y1_1.spice build/extracted/zh33_rnand2_c1y0_1.spice

hold: $(HOLD_NETLISTS)
	python3 benches/glitch_hold.py --netlists build/extracted

# delay, energy and input capacitance of every logic cell at tt_025C_3v30, in build/performance
PERF_CELLS := zh33_inv_1 zh33_schmitt_inv_1 zh33_schmitt_nand2_1 zh33_rnand2_c0y1_1 zh33_nand2_1 zh33_nor2_1 zh33_buf_2 zh33_rnand2_c1y0_1
PERF_NETLISTS := $(foreach cell,$(PERF_CELLS),build/extracted/$(cell).spice)

performance: $(PERF_NETLISTS)
	python3 benches/performance.py --netlists build/extracted

# current that moves each output of every logic cell from its rail to VPWR/2, in build/holding
holding: $(PERF_NETLISTS)
	python3 benches/holding.py --netlists build/extracted

# the studies, with their tables put into doc/datasheet.rst
datasheet: $(STUDY_NETLISTS) $(HOLD_NETLISTS) $(PERF_NETLISTS)
	python3 benches/threshold_study.py --netlists build/extracted --datasheet doc/datasheet.rst
	python3 benches/glitch_hold.py --netlists build/extracted --datasheet doc/datasheet.rst
	python3 benches/glitch_hold.py --sizes $(PASS_SIZES) --work build/glitch_sizing --datasheet doc/datasheet.rst
	python3 benches/performance.py --netlists build/extracted --datasheet doc/datasheet.rst
	python3 benches/holding.py --netlists build/extracted --datasheet doc/datasheet.rst
	python3 benches/holding.py --netlists build/extracted --datasheet doc/study.rst

# comparator netlist: Yosys maps the RTL, then the invariant tool picks the reinforced NAND2 gates
BLOCK_LIBS := lib/zh33__tt_025C_3v30.lib lib/zh33__ss_125C_3v30.lib
OVERHEAD := 30
MARGIN := 0.1

.PHONY: netlist netlist-update

netlist: build/block/comparator_reinforced.v

build/block/comparator.v: block/rtl/*.v block/synth/* $(BLOCK_LIBS)
	mkdir -p build/block
	TMPDIR=/tmp yosys -q -l build/block/yosys.log block/synth/comparator.ys

build/block/comparator_reinforced.v: build/block/comparator.v invariants/*.py doc/invariants.rst $(BLOCK_LIBS)
	cp doc/invariants.rst build/block/invariants.rst
	python3 -m invariants build/block/comparator.v --plain zh33_nand2_1 \
		--liberty tt_025C_3v30=lib/zh33__tt_025C_3v30.lib --liberty ss_125C_3v30=lib/zh33__ss_125C_3v30.lib \
		--overhead $(OVERHEAD) --margin $(MARGIN) --work build/block/invariants \
		--out $@ --report build/block/comparator_invariants.txt --doc build/block/invariants.rst

# comparator block: OpenROAD places and routes it, Magic streams it with the cells' layouts
block: build/block/comparator.gds

build/block/comparator.def: build/block/comparator_reinforced.v block/flow/flow.tcl block/common.tcl tech/rules.tcl $(wildcard lef/*.lef) lib/zh33__tt_025C_3v30.lib
	openroad -exit -no_init block/flow/flow.tcl > build/block/flow.log 2>&1 || { tail -n 30 build/block/flow.log; exit 1; }
	cat build/block/comparator_flow.rst

build/block/comparator.gds: build/block/comparator.def block/gds.tcl block/common.tcl $(MAGS)
	$(MAGIC) block/gds.tcl > build/block/gds.log 2>&1 || { tail -n 30 build/block/gds.log; exit 1; }
	grep '^gds:' build/block/gds.log

# the flow's figures and a picture of the layout, into doc/block.rst and doc/block.png
block-doc: build/block/comparator.gds
	tclsh block/into_doc.tcl build/block/comparator_flow.rst doc/block.rst
	klayout -zz -r block/png.py -rd gds=build/block/comparator.gds -rd png=doc/block.png

# copy the fresh netlists, report and table over the committed ones
netlist-update: netlist
	cp build/block/comparator.v build/block/comparator_reinforced.v build/block/comparator_invariants.txt block/netlist/
	cp build/block/invariants.rst doc/invariants.rst

# enable leads of two reinforced gates in ngspice, and each stage of their paths in OpenSTA against the same
# session, with the stage table put into doc/invariants.rst
.PHONY: lead-doc

lead-doc: $(PERF_NETLISTS)
	python3 benches/lead.py --netlists build/extracted --work build/lead --report block/netlist/comparator_invariants.txt
	python3 benches/stages.py --log build/lead/ngspice.log --work build/stages --doc doc/invariants.rst

# 16-bit comparator of four cores: the same mapping and tool, over a seeded draw of its 32 inputs
WIDE_VECTORS := 4096
WIDE_SEED := 1

.PHONY: netlist-wide netlist-wide-update block-wide block-wide-again block-wide-doc

netlist-wide: build/block/comparator_wide_reinforced.v

build/block/comparator_wide.v: block/rtl/comparator_core.v block/rtl/comparator_wide.v block/synth/* $(BLOCK_LIBS)
	mkdir -p build/block
	TMPDIR=/tmp yosys -q -l build/block/yosys_wide.log block/synth/comparator_wide.ys

build/block/comparator_wide_reinforced.v: build/block/comparator_wide.v invariants/*.py $(BLOCK_LIBS)
	python3 -m invariants build/block/comparator_wide.v --plain zh33_nand2_1 \
		--liberty tt_025C_3v30=lib/zh33__tt_025C_3v30.lib --liberty ss_125C_3v30=lib/zh33__ss_125C_3v30.lib \
		--overhead $(OVERHEAD) --margin $(MARGIN) --vectors $(WIDE_VECTORS) --seed $(WIDE_SEED) \
		--work build/block/invariants_wide --out $@ --report build/block/comparator_wide_invariants.txt

netlist-wide-update: netlist-wide
	cp build/block/comparator_wide.v build/block/comparator_wide_reinforced.v build/block/comparator_wide_invariants.txt block/netlist/

# rows denser than the comparator's put more cells beside one another and beside taps, where the 1.44 um tap met
# hvntm.2 at 0.75 and at no lower trial. Two router threads share the machine in CI
WIDE_FLOW := BLOCK_NETLIST=build/block/comparator_wide_reinforced.v BLOCK_TOP=comparator_wide BLOCK_UTILISATION=0.75 BLOCK_THREADS=2

block-wide: build/block/comparator_wide.gds

build/block/comparator_wide.def: build/block/comparator_wide_reinforced.v block/flow/flow.tcl block/common.tcl tech/rules.tcl $(wildcard lef/*.lef) lib/zh33__tt_025C_3v30.lib
	env $(WIDE_FLOW) openroad -exit -no_init block/flow/flow.tcl > build/block/flow_wide.log 2>&1 \
		|| { tail -n 30 build/block/flow_wide.log; exit 1; }
	cat build/block/comparator_wide_flow.rst

# the same flow into build/block/again_wide, for the test that it gives the same DEF
block-wide-again: build/block/comparator_wide_reinforced.v
	env $(WIDE_FLOW) BLOCK_OUT=build/block/again_wide openroad -exit -no_init block/flow/flow.tcl \
		> build/block/again_wide.log 2>&1 || { tail -n 30 build/block/again_wide.log; exit 1; }

build/block/comparator_wide.gds: build/block/comparator_wide.def block/gds.tcl block/common.tcl $(MAGS)
	env BLOCK_DEF=build/block/comparator_wide.def BLOCK_GDS=build/block/comparator_wide.gds \
		$(MAGIC) block/gds.tcl > build/block/gds_wide.log 2>&1 || { tail -n 30 build/block/gds_wide.log; exit 1; }
	grep '^gds:' build/block/gds_wide.log

block-wide-doc: build/block/comparator_wide.gds
	tclsh block/into_doc.tcl build/block/comparator_wide_flow.rst doc/block.rst "wide flow figures"

# the row arrangement that failed hvntm.2 with the narrower tap, streamed from its hand-written DEF
.PHONY: arrangement

arrangement: build/block/block_hvntm.gds

build/block/block_hvntm.gds: tests/cases/block_hvntm.def block/gds.tcl block/common.tcl $(MAGS)
	mkdir -p build/block
	env BLOCK_DEF=tests/cases/block_hvntm.def BLOCK_GDS=$@ $(MAGIC) block/gds.tcl > build/block/gds_hvntm.log 2>&1 \
		|| { tail -n 30 build/block/gds_hvntm.log; exit 1; }
	grep '^gds:' build/block/gds_hvntm.log

# upset study of the comparator's five versions under seeded input noise. Each run is recorded batch by batch in
# study/records, so that a stopped run goes on where it stopped, and starts only once the noiseless loop at its own
# corner, grid and window has no upset and holds every version within the window's margin. The first runs, on the
# 0.1 ns grid with four versions, are read from their records as they stand
STUDY_GRID := 0.5
STUDY_TT_WINDOW := 75
STUDY_SS_WINDOW := 100
STUDY_HIGH := 1.5
STUDY_LOW := 0.75
# node noise, uA into every internal net: the level pilot upset all-plain in 21 of 160 windows at 120 uA, and the size
# pilot of all-plain against Schmitt inputs only at that level sets 930 windows
STUDY_NODE_HIGH := 120
STUDY_NODE_LOW := 60
STUDY_WINDOWS := 1170
STUDY_NODE_WINDOWS := 930
STUDY_BATCH := 10
STUDY_JOBS := 8
STUDY_SEED := 1
UPSET_NETLISTS := $(foreach cell,$(PERF_CELLS),build/extracted/$(cell).spice)
UPSET_RUN := python3 study/run.py run --grid $(STUDY_GRID) --batch $(STUDY_BATCH) --jobs $(STUDY_JOBS) --seed $(STUDY_SEED) \
	--windows $(STUDY_WINDOWS)
NODE_RUN := python3 study/run.py run --place node --grid $(STUDY_GRID) --batch $(STUDY_BATCH) --jobs $(STUDY_JOBS) \
	--seed $(STUDY_SEED) --windows $(STUDY_NODE_WINDOWS)
NOISELESS_TT := build/study/noiseless_tt_025C_3v30_0p5_$(STUDY_TT_WINDOW)
NOISELESS_SS := build/study/noiseless_ss_125C_3v30_0p5_$(STUDY_SS_WINDOW)
NOISELESS_FIRST := build/study/noiseless_tt_025C_3v30_0p1_75 build/study/noiseless_ss_125C_3v30_0p1_75
NOISELESS := $(NOISELESS_TT) $(NOISELESS_SS) $(NOISELESS_FIRST)
STUDY_RECORDS := study/records/tt_025C_3v30_0p5_$(subst .,p,$(STUDY_HIGH)).txt \
	study/records/tt_025C_3v30_0p5_$(subst .,p,$(STUDY_LOW)).txt study/records/ss_125C_3v30_0p5_$(subst .,p,$(STUDY_HIGH)).txt
NODE_RECORDS := study/records/tt_025C_3v30_0p5_node_$(STUDY_NODE_HIGH).txt \
	study/records/tt_025C_3v30_0p5_node_$(STUDY_NODE_LOW).txt study/records/ss_125C_3v30_0p5_node_$(STUDY_NODE_HIGH).txt
FIRST_OPTIONS := --versions p,s,r,f --bypass 0 --process batch
FIRST_RECORDS := study/records/tt_025C_3v30_1p5.txt study/records/tt_025C_3v30_0p75.txt \
	study/records/ss_125C_3v30_1p5.txt
STUDY_PILOTS := $(sort $(wildcard study/records/pilot_*.txt))
STUDY_REPORT := python3 study/report.py $(foreach run,$(NOISELESS),--settle $(run)) \
	$(foreach record,$(STUDY_RECORDS) $(NODE_RECORDS) $(FIRST_RECORDS),$(if $(wildcard $(record)),--run $(record))) \
	$(foreach record,$(STUDY_PILOTS),--pilot $(record)) --doc doc/study.rst

.PHONY: study study-report study-plot study-cost

study: $(foreach run,$(NOISELESS),$(run)/summary.json) $(UPSET_NETLISTS)
	$(UPSET_RUN) --corner tt_025C_3v30 --amplitude $(STUDY_HIGH) --window $(STUDY_TT_WINDOW) \
		--settled $(NOISELESS_TT)/summary.json --record $(word 1,$(STUDY_RECORDS)) --work build/study/tt_025C_3v30_high \
		$(STUDY_FIRST)
	$(UPSET_RUN) --corner tt_025C_3v30 --amplitude $(STUDY_LOW) --window $(STUDY_TT_WINDOW) \
		--settled $(NOISELESS_TT)/summary.json --record $(word 2,$(STUDY_RECORDS)) --work build/study/tt_025C_3v30_low \
		$(STUDY_FIRST)
	$(UPSET_RUN) --corner ss_125C_3v30 --amplitude $(STUDY_HIGH) --window $(STUDY_SS_WINDOW) \
		--settled $(NOISELESS_SS)/summary.json --record $(word 3,$(STUDY_RECORDS)) --work build/study/ss_125C_3v30_high \
		$(STUDY_FIRST)
	$(NODE_RUN) --corner tt_025C_3v30 --amplitude $(STUDY_NODE_HIGH) --window $(STUDY_TT_WINDOW) \
		--settled $(NOISELESS_TT)/summary.json --record $(word 1,$(NODE_RECORDS)) \
		--work build/study/tt_025C_3v30_node_high $(STUDY_FIRST)
	$(NODE_RUN) --corner tt_025C_3v30 --amplitude $(STUDY_NODE_LOW) --window $(STUDY_TT_WINDOW) \
		--settled $(NOISELESS_TT)/summary.json --record $(word 2,$(NODE_RECORDS)) \
		--work build/study/tt_025C_3v30_node_low $(STUDY_FIRST)
	$(NODE_RUN) --corner ss_125C_3v30 --amplitude $(STUDY_NODE_HIGH) --window $(STUDY_SS_WINDOW) \
		--settled $(NOISELESS_SS)/summary.json --record $(word 3,$(NODE_RECORDS)) \
		--work build/study/ss_125C_3v30_node_high $(STUDY_FIRST)
	$(STUDY_REPORT)

# the pilots, on seeds the runs never use: all-plain alone at each level, then the pair a run is sized for. Each is
# recorded, so that a pilot run again simulates nothing
STUDY_LEVELS := 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
# the node levels in the order they ran, each seed following from its place; 60 uA is half the level chosen
STUDY_NODE_LEVELS := 80 100 120 140 160 60
PILOT := python3 study/run.py run --grid $(STUDY_GRID) --window $(STUDY_TT_WINDOW) --corner tt_025C_3v30 --jobs $(STUDY_JOBS)

.PHONY: study-pilots

study-pilots: $(UPSET_NETLISTS)
	n=0; for level in $(STUDY_LEVELS); do \
		$(PILOT) --amplitude $$level --windows 160 --batch 5 --seed $$((20001 + 100 * n)) --versions p \
			--record study/records/pilot_level_tt_025C_3v30_$$(echo $$level | tr . p).txt \
			--work build/study/pilots/level_$$level || exit 1; \
		n=$$((n + 1)); \
	done
	$(PILOT) --amplitude $(STUDY_HIGH) --windows 300 --batch 10 --seed 30001 --versions p,s \
		--record study/records/pilot_size_tt_025C_3v30_$(subst .,p,$(STUDY_HIGH)).txt --work build/study/pilots/size
	n=0; for level in $(STUDY_NODE_LEVELS); do \
		$(PILOT) --place node --amplitude $$level --windows 160 --batch 10 --seed $$((40001 + 100 * n)) --versions p \
			--record study/records/pilot_node_level_tt_025C_3v30_$$level.txt \
			--work build/study/pilots/node_level_$$level || exit 1; \
		n=$$((n + 1)); \
	done
	$(PILOT) --place node --amplitude $(STUDY_NODE_HIGH) --windows 300 --batch 10 --seed 50001 --versions p,s \
		--record study/records/pilot_node_size_tt_025C_3v30_$(STUDY_NODE_HIGH).txt --work build/study/pilots/node_size

# the tables of the batches recorded so far, each run counted up to its first batch that has not run
study-report: $(foreach run,$(NOISELESS),$(run)/summary.json) $(UPSET_NETLISTS)
	$(STUDY_REPORT)

# one window of the tt_025C_3v30 run at 1.5 V in which all-plain upsets and reinforced holds, from the waveforms
# that the run left in build/study; on another machine, run its batch again with --rerun, which checks it
study-plot: $(NOISELESS_TT)/summary.json $(UPSET_NETLISTS)
	python3 study/report.py --run $(word 1,$(STUDY_RECORDS)) --settle $(NOISELESS_TT) --plot \
		--waves build/study/tt_025C_3v30_high --png doc/study.png

# the ngspice time of one batch of the first runs' deck (four versions, 0.1 ns grid, no bypass) against the same batch
# of this deck, side by side
study-cost: $(UPSET_NETLISTS)
	python3 study/run.py run --corner tt_025C_3v30 --amplitude 1.5 --window 75 --windows 10 --batch 10 --seed 11 \
		--grid 0.1 $(FIRST_OPTIONS) --work build/study/cost_first > build/study/cost_first.txt 2>&1 & \
	python3 study/run.py run --corner tt_025C_3v30 --amplitude $(STUDY_HIGH) --window $(STUDY_TT_WINDOW) --windows 10 \
		--batch 10 --seed 11 --grid $(STUDY_GRID) --work build/study/cost_now > build/study/cost_now.txt 2>&1; \
	wait $$!; python3 study/run.py cost --run build/study/cost_first --run build/study/cost_now

build/study/noiseless_%/summary.json: $(UPSET_NETLISTS) study/*.py
	python3 study/run.py settle $$(echo $* | sed -E 's/^(.*_3v30)_([0-9])p([0-9])_([0-9]+)$$/--corner \1 --grid \2.\3 --window \4/') \
		$(if $(findstring _0p1_,$*),$(FIRST_OPTIONS)) --jobs $(STUDY_JOBS) --work build/study/noiseless_$*
