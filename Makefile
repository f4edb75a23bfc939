# rumba-front build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all netlist cosim layout sar-test test signoff clean

all: netlist cosim layout

netlist: $(NETLISTS)

# netlist each leaf as a subcircuit
# xschem comments out the top .subckt line, so restore it for plain ngspice runs.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD)/netlist/$* $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $(BUILD)/netlist/$*/$*.spice > $@

layout: $(foreach cell,$(LAYOUTS),$(BUILD)/layout/$(cell)/$(cell).gds)

# draw each leaf in its own folder
# Magic exits 0 after a script error, so the log is searched and the GDS must exist.
.SECONDEXPANSION:
$(BUILD)/layout/%.gds: layout/$$(notdir $$*).tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(notdir $*).tcl > magic.log 2>&1 < /dev/null
	@! grep -n -i -E "^(error|.*: error)|can't read|invalid command" $(@D)/magic.log
	@test -s $@ || { echo "layout: $@ was not written, see $(@D)/magic.log"; exit 1; }

cosim: $(BUILD)/cosim/sar_cal.vvp

# compile sar_cal for d_cosim
$(BUILD)/cosim/sar_cal.vvp: rtl/sar_cal_cosim.sv rtl/sar_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_cal_cosim -o $@ $^

# run the sar_cal testbench
$(BUILD)/sar/sar_cal_tb.vvp: rtl/sar_cal.sv tests/sar/sar_cal_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_cal_tb -o $@ $^

sar-test: $(BUILD)/sar/sar_cal_tb.vvp
	vvp -n $<

test: all sar-test
	python3 -m pytest -v tests

signoff: all
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
