PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow

CTRL_BUILD := build/ctrl
CTRL_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE := $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice
CTRL_KIT_VERILOG := $(CTRL_KIT)/verilog/primitives.v $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v
CTRL_FLOW_CONFIG := $(FLOW_HOME)/platforms/sky130hd/config.mk

CTRL_PORTS := CLK RST_N EN WE RCY_EN \
  $(foreach i,0 1 2 3,A$(i)) \
  $(foreach i,$(shell seq 0 15),D$(i)) \
  $(foreach i,$(shell seq 1 40),TAP$(i)) \
  START PRE_N WM S1 S2 S3 WD WL_EN WL_READ SE \
  $(foreach i,0 1 2 3,AQ$(i)) \
  $(foreach i,$(shell seq 0 15),DQ$(i))

# the critical slice keeps the data registers of the far group only
CTRL_SLICE_DROP := $(foreach i,$(shell seq 0 11),D$(i) DQ$(i))
CTRL_SLICE_PORTS := $(filter-out $(CTRL_SLICE_DROP),$(CTRL_PORTS))

# icarus runs: tap spacing t_u in ps and clock duty in percent
CTRL_RUNS := 400:40 400:60 860:40 860:60
CTRL_TB := tests/ctrl/tb_tayro_ctrl.sv
CTRL_IVERILOG := iverilog -g2012 -DFUNCTIONAL

.PHONY: ctrl ctrl-test ctrl-test-gates ctrl-reset

ctrl: $(CTRL_BUILD)/tayro_ctrl.sp $(CTRL_BUILD)/tayro_ctrl_slice.sp

# synthesis is silent on stdout because ctrl-reset must print one line only
$(CTRL_BUILD)/tayro_ctrl.json $(CTRL_BUILD)/tayro_ctrl_gates.v &: rtl/tayro_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(CTRL_BUILD)
	@TMPDIR=/tmp CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_FLOW_CONFIG=$(CTRL_FLOW_CONFIG) \
	  CTRL_OUT=$(CTRL_BUILD) yosys -c scripts/synth_ctrl.tcl > $(CTRL_BUILD)/synth.log 2>&1 || \
	  { tail -n 30 $(CTRL_BUILD)/synth.log >&2; echo "ctrl: synthesis failed, see $(CTRL_BUILD)/synth.log" >&2; exit 1; }

$(CTRL_BUILD)/tayro_ctrl.sp: $(CTRL_BUILD)/tayro_ctrl.json scripts/ctrl_netlist.py
	python3 scripts/ctrl_netlist.py $< $(CTRL_KIT_SPICE) $@ \
	  --ports "$(CTRL_PORTS)" --supply VDDC --ground VSS \
	  --open sky130_fd_sc_hd__conb_1:HI --open sky130_fd_sc_hd__conb_1:LO

$(CTRL_BUILD)/tayro_ctrl_slice.sp: $(CTRL_BUILD)/tayro_ctrl.json scripts/ctrl_netlist.py
	python3 scripts/ctrl_netlist.py $< $(CTRL_KIT_SPICE) $@ --name tayro_ctrl_slice \
	  --ports "$(CTRL_SLICE_PORTS)" --drop "$(CTRL_SLICE_DROP)" --supply VDDC --ground VSS \
	  --open sky130_fd_sc_hd__conb_1:HI --open sky130_fd_sc_hd__conb_1:LO

# rtl and gate-level benches
# the kit's flops get 50 ps of delay in gate-level runs, well inside the
# half slot after a tap at which the bench samples the enables
ctrl-test: $(CTRL_BUILD)/tb_rtl.vvp
	@status=0; for run in $(CTRL_RUNS); do \
	  vvp -n $< +TU=$${run%%:*} +DUTY=$${run##*:} || status=1; \
	done; exit $$status

ctrl-test-gates: $(CTRL_BUILD)/tb_gates.vvp
	@status=0; for run in $(CTRL_RUNS); do \
	  vvp -n $< +TU=$${run%%:*} +DUTY=$${run##*:} || status=1; \
	done; exit $$status

$(CTRL_BUILD)/tb_rtl.vvp: $(CTRL_TB) rtl/tayro_ctrl.sv
	mkdir -p $(CTRL_BUILD)
	$(CTRL_IVERILOG) -DUNIT_DELAY= -o $@ $(CTRL_TB) rtl/tayro_ctrl.sv $(CTRL_KIT_VERILOG)

$(CTRL_BUILD)/tb_gates.vvp: $(CTRL_TB) $(CTRL_BUILD)/tayro_ctrl_gates.v
	$(CTRL_IVERILOG) -DUNIT_DELAY=#0.05 -o $@ $(CTRL_TB) \
	  $(CTRL_BUILD)/tayro_ctrl_gates.v $(CTRL_KIT_VERILOG)

# reset test on the synthesised netlist, one result line on stdout
ctrl-reset: $(CTRL_BUILD)/reset_gates.vvp
	@vvp -n $<

$(CTRL_BUILD)/reset_gates.vvp: tests/ctrl/reset_tayro_ctrl.sv $(CTRL_BUILD)/tayro_ctrl_gates.v
	@$(CTRL_IVERILOG) -DUNIT_DELAY=#0.05 -o $@ tests/ctrl/reset_tayro_ctrl.sv \
	  $(CTRL_BUILD)/tayro_ctrl_gates.v $(CTRL_KIT_VERILOG)
