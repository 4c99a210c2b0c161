# ============================================================================
# views.mk  Liberty views of the lectia macro
# ============================================================================

PYTHON       ?= python3
FLOW_OUT     ?= build/flow
FLOW_RESULTS ?= $(FLOW_OUT)/work/results/ihp-sg13g2/lectia_seq/base
VIEWS_OUT     = build/views
VIEWS_KIT     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
VIEWS_CORNERS = slow fast
VIEWS_LIB_slow = sg13g2_stdcell_slow_1p08V_125C.lib
VIEWS_LIB_fast = sg13g2_stdcell_fast_1p32V_m40C.lib

.PHONY: views
.PRECIOUS: $(VIEWS_OUT)/timing_%.rpt

# ---------------------------------------------------------------- macro area

# The area is the SIZE of the macro's LEF.
LECTIA_LEF ?= build/layout/lectia.lef

# ---------------------------------------------------------------- Liberty

views: $(VIEWS_CORNERS:%=$(VIEWS_OUT)/lectia_%.lib) $(LECTIA_LEF)

# One openroad session a corner, as for the flow's figures
$(VIEWS_OUT)/timing_%.rpt: $(FLOW_OUT)/flow.done flow/liberty_timing.tcl flow/constraint.sdc
	@mkdir -p $(@D)
	LECTIA_CORNER=$* LECTIA_RESULTS=$(FLOW_RESULTS) LECTIA_SDC=flow/constraint.sdc \
	    openroad -no_init -no_splash -exit flow/liberty_timing.tcl > $@.part 2> $(VIEWS_OUT)/timing_$*.log \
	    || { cat $(VIEWS_OUT)/timing_$*.log >&2; rm -f $@.part; exit 1; }
	@mv $@.part $@

$(VIEWS_OUT)/lectia_%.lib: $(VIEWS_OUT)/timing_%.rpt flow/liberty.py cells/lectia.sp $(LECTIA_LEF)
	$(PYTHON) flow/liberty.py --corner $* --cells cells/lectia.sp --report $< \
	    --netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	    --kit-lib $(VIEWS_KIT)/$(VIEWS_LIB_$*) --lef $(LECTIA_LEF) --output $@
