# -----------------------------------------------------------------------------
# control.mk  Controller flow and its SPICE netlist
# -----------------------------------------------------------------------------

PDK_ROOT        ?= /opt/pdk
CONTROL_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONTROL_LIB     := $(CONTROL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONTROL_CELLS   := $(CONTROL_KIT)/spice/sky130_fd_sc_hd.spice
CONTROL_RESULTS := build/flow/results/sky130hd/control/base
CONTROL_INPUTS  := rtl/control.sv flow/config.mk flow/control.sdc flow/run_flow.sh \
                   $(wildcard flow/*.tcl) scripts/flow_figures.py
CONTROL_PORTS   := clk rst_n ce we addr0 addr1 addr2 addr3 addr4 \
                   din0 din1 din2 din3 din4 din5 din6 din7 \
                   pre_off wl_on sense_on write_on launch row0 row1 row2 row3 col \
                   data0 data1 data2 data3 data4 data5 data6 data7

.PHONY: control flow

control: build/control.spice

# Flow from scratch, timed at every corner; prints the figures
flow:
	@PYTHON=$(PYTHON_BASE) flow/run_flow.sh

$(CONTROL_RESULTS)/6_final.cdl: $(CONTROL_INPUTS)
	@echo "== controller through the stock OpenROAD flow, one to two minutes (build/flow)"
	@PYTHON=$(PYTHON_BASE) flow/run_flow.sh

build/control.spice: $(CONTROL_RESULTS)/6_final.cdl scripts/cdl_to_spice.py $(CONTROL_CELLS)
	$(PYTHON_BASE) scripts/cdl_to_spice.py $< --top control \
	    --cells $(CONTROL_CELLS) --liberty $(CONTROL_LIB) \
	    --ports '$(CONTROL_PORTS)' -o $@
