# Conversion control: Icarus programs, the tone source library, and the one synthesis that gives both
# the benches' gate netlist and the netlist that the flow routes

PYTHON ?= python3
LOGIC_RTL := rtl/conversion_control.sv
LOGIC_BUILD := build/logic
LOGIC_OUTPUTS := $(LOGIC_BUILD)/conversion_control_cosim.vvp \
	$(LOGIC_BUILD)/conversion_control_bench.vvp \
	$(LOGIC_BUILD)/conversion_control_reset.vvp \
	$(LOGIC_BUILD)/tone_source.so \
	$(LOGIC_BUILD)/conversion_control.v \
	$(LOGIC_BUILD)/conversion_control.spice

.PHONY: logic
logic: $(LOGIC_OUTPUTS)

# The wrapper or bench comes first, so that its timescale carries over to the RTL.
$(LOGIC_BUILD)/%.vvp: tests/logic/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# vlnggen names its library after a .v source and exits 0 when Verilator fails. A running ngspice
# may hold the old library, so the new one is moved into place rather than written over it.
$(LOGIC_BUILD)/tone_source.so: benches/tone_source.sv
	rm -rf $(LOGIC_BUILD)/tone_source
	mkdir -p $(LOGIC_BUILD)/tone_source
	cp $< $(LOGIC_BUILD)/tone_source/tone_source.v
	cd $(LOGIC_BUILD)/tone_source && ngspice vlnggen tone_source.v >vlnggen.log 2>&1
	@test -s $(LOGIC_BUILD)/tone_source/tone_source.so || { cat $(LOGIC_BUILD)/tone_source/vlnggen.log; exit 1; }
	cp $(LOGIC_BUILD)/tone_source/tone_source.so $@.new
	mv $@.new $@

# abc writes its scratch files under TMPDIR
$(LOGIC_BUILD)/conversion_control.json $(LOGIC_BUILD)/conversion_control.v &: $(LOGIC_RTL) synth/conversion_control.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c synth/conversion_control.tcl

$(LOGIC_BUILD)/conversion_control.spice: $(LOGIC_BUILD)/conversion_control.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py $< $@
