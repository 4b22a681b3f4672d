# SEQUENCER LOGIC
SEQ_RTL := rtl/corlex_seq.sv
SEQ_BUILD := build/seq
MODEL_SV := model/corlex_model.sv
# Block parameters at tt for the sequencer bench, written by the model bench (see README)
SEQ_MODEL_PARAMS := tests/cases/model_params_tt.txt
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: sequencer-bench sequencer-reset sequencer-cosim

$(SEQ_BUILD)/corlex_seq_tb.vvp: tb/corlex_seq_tb.sv $(MODEL_SV) $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(SEQ_BUILD)/corlex_seq_reset_tb.vvp: tb/corlex_seq_reset_tb.sv $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# The run log is kept, and the target fails unless the last line is the
# figure, so a simulator crash never reads as a pass.
sequencer-bench: $(SEQ_BUILD)/corlex_seq_tb.vvp
	$(VVP) -n $< +model_params=$(SEQ_MODEL_PARAMS) > $(SEQ_BUILD)/bench.log 2>&1 || { cat $(SEQ_BUILD)/bench.log; exit 1; }
	@tail -n 1 $(SEQ_BUILD)/bench.log | grep -Eq '^failures = [0-9]+$$' || { cat $(SEQ_BUILD)/bench.log; echo "sequencer bench did not finish"; exit 1; }
	@grep -v '^failures = ' $(SEQ_BUILD)/bench.log || true
	@tail -n 1 $(SEQ_BUILD)/bench.log

sequencer-reset: $(SEQ_BUILD)/corlex_seq_reset_tb.vvp
	$(VVP) -n $< > $(SEQ_BUILD)/reset.log 2>&1 || { cat $(SEQ_BUILD)/reset.log; exit 1; }
	@tail -n 1 $(SEQ_BUILD)/reset.log | grep -Eq '^unknown_outputs = [0-9]+$$' || { cat $(SEQ_BUILD)/reset.log; echo "reset test did not finish"; exit 1; }
	@grep -v '^unknown_outputs = ' $(SEQ_BUILD)/reset.log || true
	@tail -n 1 $(SEQ_BUILD)/reset.log

# d_cosim image for ngspice
sequencer-cosim: $(SEQ_BUILD)/corlex_seq.vvp

$(SEQ_BUILD)/corlex_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<
