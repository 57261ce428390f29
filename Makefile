ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pixel reference timer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
PYTHON ?= python3
JOBS ?= 8

.PHONY: all deps netlist rtl test line signoff clean

all: deps netlist rtl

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

# READOUT FOR CO-SIMULATION
rtl: build/rtl/readout.vvp build/rtl/readout_clock.vvp

build/rtl/readout.vvp: rtl/readout.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the readout with its clock and receiver, for the tfns bench
build/rtl/readout_clock.vvp: rtl/readout.sv benches/readout_clock.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# CHECKS
test: deps
	$(PYTHON) -m pytest -q tests

# whole line at the typical corner
line: all
	signoff sim signoff/sunline.toml tfns --corner tt

signoff: all
	signoff run signoff/sunline.toml -j $(JOBS)

clean:
	rm -rf build

# ERROR BUDGET
# doc/error_budget.md from the last sign-off run in build/signoff/sunline
.PHONY: budget
budget: deps build/netlist/pixel.spice
	$(PYTHON) -m sunline.budget
