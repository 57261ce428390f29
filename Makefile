ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := pixel reference timer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
# KLayout's Python module, for the scripts that edit GDS
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),$(PYTHON))
JOBS ?= 8

.PHONY: all deps netlist rtl layout pictures test logic logic-full line signoff crossings array-known linearity-array standby-bound schematic flow flow-picture clean

all: deps netlist rtl layout

# PYTHON PACKAGES
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	@touch $@

# LEAF NETLISTS
# xschem wants a folder of its own under HOME, and a memory undo so that parallel runs do not collide.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# DRAWN CELLS
# Each Magic script takes every device size from its block's netlist and shares its drawing
# procedures (layout/draw.tcl). One run writes the pixel unit and the array. Magic writes rppd
# without EXTBlock, which layout/extblock.py adds to the reference's and the timer's GDS.
DRAW := layout/draw.tcl
PIXEL_LAYOUTS := build/layout/pixel.gds build/layout/pixel_array.gds
LAYOUTS := $(PIXEL_LAYOUTS) build/layout/reference.gds build/layout/timer.gds
LINE_LAYOUTS := build/layout/line.gds build/layout/line.lef

layout: $(LAYOUTS) $(LINE_LAYOUTS)

$(PIXEL_LAYOUTS) &: layout/pixel_array.tcl $(DRAW) build/netlist/pixel.spice
	@mkdir -p build/layout
	rm -rf $(PIXEL_LAYOUTS) build/layout/pixel_array
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel_array.tcl </dev/null >build/layout/pixel_array.log 2>&1 \
		|| { tail -20 build/layout/pixel_array.log; exit 1; }
	@grep -h '^pixel' build/layout/pixel_array.log
	@test -s build/layout/pixel.gds && test -s build/layout/pixel_array.gds

build/layout/%.gds: layout/%.tcl $(DRAW) layout/extblock.py build/netlist/%.spice
	@mkdir -p build/layout
	rm -rf $@ build/layout/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@grep -h '^$*:' build/layout/$*.log
	@test -s $@
	$(PYTHON_KLAYOUT) layout/extblock.py $@

# The line macro places the finished cells and writes its LEF. It reads their GDS as it is,
# EXTBlock included.
$(LINE_LAYOUTS) &: layout/line.tcl $(DRAW) $(LAYOUTS)
	rm -rf $(LINE_LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/line.tcl </dev/null >build/layout/line.log 2>&1 \
		|| { tail -20 build/layout/line.log; exit 1; }
	@grep -h '^line:' build/layout/line.log
	@test -s build/layout/line.gds && test -s build/layout/line.lef

# layout pictures for the documents
pictures: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/pixel.gds -rd png=doc/pixel_layout.png -rd size=700
	klayout -zz -r layout/plot.py -rd gds=build/layout/pixel_array.gds -rd png=doc/pixel_array_layout.png -rd size=1400
	klayout -zz -r layout/plot.py -rd gds=build/layout/reference.gds -rd png=doc/reference_layout.png -rd size=1000
	klayout -zz -r layout/plot.py -rd gds=build/layout/timer.gds -rd png=doc/timer_layout.png -rd size=1400
	klayout -zz -r layout/plot.py -rd gds=build/layout/line.gds -rd png=doc/line_layout.png -rd size=1600

# READOUT FOR CO-SIMULATION
rtl: build/rtl/readout.vvp build/rtl/readout_clock.vvp

build/rtl/readout.vvp: rtl/readout.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the readout with its clock and receiver, for the tfns bench
build/rtl/readout_clock.vvp: rtl/readout.sv benches/readout_clock.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# READOUT LOGIC
# The self-checking bench against its model and the reset test, in Icarus. Each figure line is
# printed by its bench as its last act, so a run cut short leaves no figure and the target fails.
LOGIC := build/logic

logic:
	@rm -rf $(LOGIC) && mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $(LOGIC)/readout_tb.vvp rtl/readout.sv tb/readout_model.sv tb/readout_tb.sv
	iverilog -g2012 -Wall -o $(LOGIC)/readout_reset_tb.vvp rtl/readout.sv tb/readout_reset_tb.sv
	@status=0; vvp -n $(LOGIC)/readout_tb.vvp >$(LOGIC)/readout_tb.log 2>&1 || status=$$?; \
		cat $(LOGIC)/readout_tb.log; \
		test $$status -eq 0 && grep -Eq '^failures = [0-9]+$$' $(LOGIC)/readout_tb.log
	@status=0; vvp -n $(LOGIC)/readout_reset_tb.vvp >$(LOGIC)/readout_reset_tb.log 2>&1 || status=$$?; \
		cat $(LOGIC)/readout_reset_tb.log; \
		test $$status -eq 0 && grep -Eq '^reset_x = [0-9]+$$' $(LOGIC)/readout_reset_tb.log

# every en pulse length through the whole wake-up wait, a record outside CI
logic-full:
	@rm -rf $(LOGIC)-full && mkdir -p $(LOGIC)-full
	iverilog -g2012 -Wall -Preadout_tb.STRIDE_CLOCKS=1 -Preadout_tb.MAX_CYCLES=20000000 -o $(LOGIC)-full/readout_tb.vvp \
		rtl/readout.sv tb/readout_model.sv tb/readout_tb.sv
	@status=0; vvp -n $(LOGIC)-full/readout_tb.vvp >$(LOGIC)-full/readout_tb.log 2>&1 || status=$$?; \
		cat $(LOGIC)-full/readout_tb.log; \
		test $$status -eq 0 && grep -Eq '^failures = 0$$' $(LOGIC)-full/readout_tb.log

# READOUT FLOW
# The kit's stock OpenROAD flow takes the readout from RTL to GDS in build/flow. Its output goes
# to a log, because lines of the form "name = number" would be read as the bench's figures.
# TMPDIR is kept short, because Yosys's abc hangs under a long one when TERM is unset.
FLOW_RUN := build/flow
FLOW_GDS := $(FLOW_RUN)/results/ihp-sg13g2/readout/base/6_final.gds
NUM_CORES ?= 2

flow:
	$(if $(FLOW_HOME),,$(error FLOW_HOME must name the OpenROAD flow's folder))
	rm -rf $(FLOW_RUN)
	mkdir -p $(FLOW_RUN)
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_RUN) \
		NUM_CORES=$(NUM_CORES) >$(FLOW_RUN)/flow.log 2>&1 || { tail -30 $(FLOW_RUN)/flow.log >&2; exit 1; }
	$(PYTHON) flow/flow_report.py $(FLOW_RUN)

# picture of the routed readout
flow-picture: flow
	klayout -zz -r layout/plot.py -rd gds=$(FLOW_GDS) -rd png=doc/readout_layout.png -rd size=700

# CHECKS
test: deps
	$(PYTHON) -m pytest -q tests

# whole line at the typical corner
line: all
	signoff sim signoff/sunline.toml tfns --corner tt

# The commit that the run signs off, for the error budget and the datasheet
signoff: all
	@commit=$$(git rev-parse --short HEAD) && { [ -z "$$(git status --porcelain --untracked-files=no)" ] || commit="$$commit+changes"; } \
		&& echo "$$commit make signoff" >build/commit.txt
	signoff run signoff/sunline.toml -j $(JOBS)

# CROSSINGS OUTSIDE CI
# signoff sim exits 1 when a row is missed, and such a miss belongs in the record, so only
# other codes stop here. The report fails on any run that gave no value.
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := pixel timeout settling leakage standby wake_up
CROSSING_RUN := build/signoff/crossings

crossings: all
	rm -rf $(CROSSING_RUN)
	corners=$$($(PYTHON) benches/corners_report.py --corners $(CROSSINGS)) || exit 1; \
	status=0; signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner "$$corners" -j $(JOBS) --out $(CROSSING_RUN) || status=$$?; \
	test $$status -le 1
	$(PYTHON) benches/corners_report.py $(CROSSINGS) $(CROSSING_RUN) $(CROSSING_BENCHES) --command "make crossings" -o doc/corners.md

# KNOWN ANSWER OF THE ARRAY BENCH
# 5.5 fF on pd4 is 0.5 % of a pd node at tt, so the spread must grow by about 0.5 %. The
# capacitor goes into a copy of the deck under build/, which a copy of the configuration names.
# The copy's row fails by design, so the exit status of its run is left to array_known.py.
KNOWN := build/array_known

array-known: netlist layout
	rm -rf $(KNOWN) && mkdir -p $(KNOWN)
	sed '/^\.end$$/i Cknown pd4 0 5.5f' benches/array.sp > $(KNOWN)/array.sp
	grep -q '^Cknown pd4' $(KNOWN)/array.sp
	sed 's|"benches/array.sp"|"$(KNOWN)/array.sp"|' signoff/drawn.toml > $(KNOWN)/drawn_known.toml
	grep -q '"$(KNOWN)/array.sp"' $(KNOWN)/drawn_known.toml
	signoff sim signoff/drawn.toml array --corner tt --out $(KNOWN)/plain
	-signoff sim $(KNOWN)/drawn_known.toml array --corner tt --out $(KNOWN)/known
	$(PYTHON) benches/array_known.py $(KNOWN)/plain/spec/array/tt/post.log $(KNOWN)/known/spec/array/tt/post.log

# SCHEMATIC FIGURES
# The specification's benches on the schematic netlists, outside CI, for the documents that set
# schematic and extracted figures side by side. Row misses belong in the record.
SCHEMATIC_RUN := build/signoff/schematic

schematic: all
	rm -rf $(SCHEMATIC_RUN)
	status=0; signoff sim signoff/sunline.toml tfns linearity leakage pixel timeout settling startup \
		--corner tt,ss_cold,ff_hot --schematic -j $(JOBS) --out $(SCHEMATIC_RUN)/corners || status=$$?; \
	test $$status -le 1
	status=0; signoff sim signoff/sunline.toml mismatch power --corner tt --schematic -j $(JOBS) \
		--out $(SCHEMATIC_RUN)/typical || status=$$?; \
	test $$status -le 1

# LINEARITY OF THE WHOLE ARRAY
# All eight extracted pixels at once, with three whole periods at 50 pA, at tt: a record of
# about two hours outside CI. A miss of a row still belongs in the record.
LINEARITY_ARRAY := build/signoff/linearity_array

linearity-array: all
	rm -rf $(LINEARITY_ARRAY)
	status=0; signoff sim benches/records.toml linearity_array --corner tt --out $(LINEARITY_ARRAY) || status=$$?; \
	test $$status -le 1
	$(PYTHON) benches/record_report.py $(LINEARITY_ARRAY) linearity_array tt --command "make linearity-array" \
		--title "Linearity of the whole extracted array" -o doc/linearity_array.md

# BOUND OF THE STANDBY CURRENT
# Every element of the extracted macro in the state that the standby bench leaves it in, at
# each corner, beside that bench's own figure: the reason for each standby row's limit. The
# bench fails where the standby current exceeds its bound.
STANDBY_BOUND := build/signoff/standby_bound

standby-bound: netlist layout
	rm -rf $(STANDBY_BOUND)
	signoff sim benches/records.toml standby_bound --corner tt,ss_cold,ff_hot -j 2 --out $(STANDBY_BOUND)
	$(PYTHON) benches/record_report.py $(STANDBY_BOUND) standby_bound tt ss_cold ff_hot --command "make standby-bound" \
		--title "Bound of the standby current" -o doc/standby_bound.md

clean:
	rm -rf build

# ERROR BUDGET
# doc/error_budget.md from the last sign-off run in build/signoff/sunline
.PHONY: budget
budget: deps build/netlist/pixel.spice
	$(PYTHON) -m sunline.budget

# DATASHEET
# doc/datasheet.md and its plots from the last sign-off run in build/signoff/sunline
.PHONY: datasheet
datasheet: deps
	$(PYTHON) -m sunline.datasheet
