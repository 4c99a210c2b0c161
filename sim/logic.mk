# ============================================================================
# logic.mk  sequencer self-check and reset test
# ============================================================================

LOGIC_RUN = build/logic/run

.PHONY: logic-figures

# The Verilog-A model and the cosim image of the RTL are prerequisites, so a
# stale build is remade before the run rather than failing it.
logic-figures: build/seq/lectia_seq.vvp build/model/lectia.osdi
	@mkdir -p $(LOGIC_RUN)
	$(PYTHON) -m meas.logic $(LOGIC_RUN)
