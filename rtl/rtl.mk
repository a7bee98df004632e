# 16:8 serializer: Yosys netlist on the kit's standard cells, and its SPICE subcircuit
RTL_BUILD = build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/ser16to8.v $(RTL_BUILD)/ser16to8.sp

$(RTL_BUILD)/ser16to8.v: rtl/ser16to8.sv rtl/synth.sh
	sh rtl/synth.sh $(RTL_BUILD)

$(RTL_BUILD)/ser16to8.sp: $(RTL_BUILD)/ser16to8.v rtl/netlist_spice.py | venv
	$(PYTHON) rtl/netlist_spice.py $< -o $@

# tx_digital: Yosys netlist on the kit's standard cells, and the Icarus build for d_cosim
TX_DIGITAL_SOURCES = $(addprefix rtl/,ser16to8.sv reset_sync.sv bit_sync.sv toggle_monitor.sv \
	cal_frame.sv cal_search.sv prbs_gen.sv prbs_check.sv tx_registers.sv tx_sequencer.sv \
	tx_digital.sv)

rtl: $(RTL_BUILD)/tx_digital.v $(RTL_BUILD)/tx_digital_cosim.vvp

$(RTL_BUILD)/tx_digital.v: $(TX_DIGITAL_SOURCES) rtl/tx_digital_synth.sh
	sh rtl/tx_digital_synth.sh $(RTL_BUILD)

$(RTL_BUILD)/tx_digital_cosim.vvp: rtl/tx_digital_cosim.sv $(TX_DIGITAL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ -s tx_digital_cosim $^
