# ============================================================================
# flow.mk  OpenROAD flow, timing figures and routed netlist of lectia_seq
# ============================================================================

PYTHON       ?= python3
FLOW_OUT      = build/flow
FLOW_RESULTS  = $(FLOW_OUT)/work/results/ihp-sg13g2/lectia_seq/base
FLOW_INPUTS   = rtl/lectia_seq.sv $(filter-out flow/liberty.py flow/liberty_timing.tcl flow/views.mk,$(wildcard flow/*))

.PHONY: flow flow-figures flow-netlist

# ---------------------------------------------------------------- flow

flow: $(FLOW_OUT)/flow.done

$(FLOW_OUT)/flow.done: $(FLOW_INPUTS)
	@rm -f $@
	bash flow/run_flow.sh
	@touch $@

# ---------------------------------------------------------------- figures

# One openroad session a corner, so that no corner's latency leaks into the other.
$(FLOW_OUT)/timing_%.rpt: $(FLOW_OUT)/flow.done flow/timing.tcl flow/constraint.sdc
	LECTIA_CORNER=$* LECTIA_RESULTS=$(FLOW_RESULTS) LECTIA_SDC=flow/constraint.sdc \
	    openroad -no_init -no_splash -exit flow/timing.tcl > $@.part 2> $(FLOW_OUT)/timing_$*.log \
	    || { cat $(FLOW_OUT)/timing_$*.log >&2; rm -f $@.part; exit 1; }
	@mv $@.part $@

flow-figures: $(FLOW_OUT)/timing_slow.rpt $(FLOW_OUT)/timing_fast.rpt
	$(PYTHON) -m meas.flow $(FLOW_OUT)

# ---------------------------------------------------------------- routed netlist

# The flow writes the ports in alphabetical order. Every SPICE view of
# lectia_seq keeps the RTL's.
SEQ_PORTS = clk,pd,gain,test,ready,g20,g80,t20,t80

flow-netlist: $(FLOW_OUT)/lectia_seq_routed.sp

$(FLOW_OUT)/lectia_seq_routed.sp: $(FLOW_OUT)/flow.done sim/type_netlist.py
	$(PYTHON) sim/type_netlist.py $(FLOW_RESULTS)/6_final.v $@ --ports $(SEQ_PORTS)
