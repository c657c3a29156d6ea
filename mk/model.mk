# ----------------------------------------------------------------------------
# model.mk   Real-number model and its calibration search
# ----------------------------------------------------------------------------

MODEL_BUILD := $(BUILD)/model
MODEL_SV    := model/wakeband_model.sv

.PHONY: model

model: $(MODEL_BUILD)/model_search.vvp

# The search top runs the model with the RTL and the count targets of
# target.inc, so the model searches exactly as the logic does.
$(MODEL_BUILD)/model_search.vvp: $(MODEL_SV) benches/model_search.sv $(LOGIC_RTL) \
        $(LOGIC_BUILD)/target.inc
	@mkdir -p $(@D)
	@rm -f $@
	$(LOGIC_IVERILOG) -s model_search \
	    $(addprefix -P model_search.,$(LOGIC_TARGETS)) \
	    -o $@ $(MODEL_SV) benches/model_search.sv $(LOGIC_RTL) > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true
