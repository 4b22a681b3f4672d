PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3
CORNERS := tt,slow_cold,slow_hot,fast_hot

CELLS := logpair wlr integrator comparator bias switches precharge
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist test conversion span-prediction scale-sources converter-mismatch logpair-sweep crossings transfer model-params-case datasheet-plots clean

all: netlist sequencer-cosim layout

# CELL NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; exit 1; }

include mk/logic.mk
include mk/flow.mk
include mk/layout.mk

# TESTS
test:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# ONE CONVERSION RUN AT TYPICAL
conversion: all
	signoff sim signoff/corlex.toml converter --corner tt

# SPAN FROM THE BLOCK BENCHES
# signoff sim exits non-zero on any missed row of these benches; the script then reads the logs
# and fails on any figure that a run did not print.
span-prediction: all
	-signoff sim signoff/corlex.toml wlr startup --corner $(CORNERS) --out build/prediction > build/prediction.log
	PYTHONPATH=python $(PYTHON) -m corlex.span_prediction build/prediction/spec --corners $(CORNERS)

# SCALE OVER MISMATCH
# Each device's one-sigma share of the span, alpha and K on the schematic netlists, and the whole
# converter with eight samples at the two ends of the spread beside the scale bench's prediction.
scale-sources: all
	signoff sim sweeps/scale_sources.toml scale_sources --corner slow_cold --schematic --out build/scale_sources > build/scale_sources.log
	grep -E '^(nominal|source) ' build/scale_sources/spec/scale_sources/slow_cold/run.log

converter-mismatch: all
	-signoff sim sweeps/converter_mismatch.toml converter scale --corner slow_cold,fast_hot --samples 8 --seed 11 -j 4 \
	  --out build/converter_mismatch > build/converter_mismatch.log
	cat build/converter_mismatch.log

# LOG DIODE GEOMETRY SWEEP
logpair-sweep:
	@mkdir -p build/sweep
	PYTHONPATH=python $(PYTHON) -m corlex.logpair_sweep deck > build/sweep/logpair_sweep.sp
	signoff sim sweeps/logpair.toml logpair_sweep --corner $(CORNERS) --out build/sweep/out > build/sweep/sim.log
	cd build/sweep && PYTHONPATH=../../python $(PYTHON) -m corlex.logpair_sweep judge \
	  tt:27:out/spec/logpair_sweep/tt/run.log slow_cold:0:out/spec/logpair_sweep/slow_cold/run.log \
	  slow_hot:85:out/spec/logpair_sweep/slow_hot/run.log fast_hot:85:out/spec/logpair_sweep/fast_hot/run.log

# CROSSINGS OF THE SPECIFICATION'S RANGES
# The model runs at all twelve crossings of process, temperature and supply, and at the eight
# pairings of passives against transistors.
MODEL_CROSSINGS := typical_cold_low,typical_cold_high,typical_hot_low,typical_hot_high,slow_cold_low,slow_cold_high,slow_hot_low,slow_hot_high,fast_cold_low,fast_cold_high,fast_hot_low,fast_hot_high
MODEL_PASSIVES := slow_cold_bcs,slow_cold_bcs_high,slow_hot_bcs_low,slow_hot_bcs_high,fast_cold_wcs_low,fast_cold_wcs_high,fast_hot_wcs_low,fast_hot_wcs

crossings: all
	signoff sim sweeps/crossings.toml logpair wlr integrator integrator_amp comparator offset_loop startup kick null_settle \
	  --corner fast_hot_low,slow_hot_high,slow_cold_bcs,fast_hot_wcs --out build/crossings > build/crossings.log
	signoff sim sweeps/crossings.toml model --corner $(MODEL_CROSSINGS),$(MODEL_PASSIVES) -j 6 \
	  --out build/crossings_model > build/crossings_model.log
	cat build/crossings.log build/crossings_model.log

# TRANSFER AT SEVEN INPUTS
# Also at the crossings of fast and hot with both supplies at 1.08 V and slow and cold with both at
# 1.32 V.
transfer: all
	signoff sim sweeps/transfer.toml transfer --corner tt,slow_cold,fast_hot -j 3 --out build/transfer > build/transfer.log
	signoff sim sweeps/transfer.toml transfer --corner fast_hot --at vdd=1.08 --at vddd=1.08 \
	  --out build/transfer_low > build/transfer_low.log
	signoff sim sweeps/transfer.toml transfer --corner slow_cold --at vdd=1.32 --at vddd=1.32 \
	  --out build/transfer_high > build/transfer_high.log
	cat build/transfer.log build/transfer_low.log build/transfer_high.log

# BLOCK PARAMETERS AT TT FOR THE SEQUENCER BENCH
# The model bench writes them; the copy in tests/cases is regenerated only by this target.
model-params-case: all
	-signoff sim signoff/corlex.toml model --corner tt --out build/model_case > build/model_case.log
	cp build/model_case/spec/model/tt/model_params.txt tests/cases/model_params_tt.txt

# DATASHEET PLOTS FROM THE LAST WHOLE SIGN-OFF RUN AND THE LAST TRANSFER RUN
datasheet-plots:
	PYTHONPATH=python $(PYTHON) -m corlex.datasheet_plots build/signoff/corlex/spec doc/datasheet \
	  $(if $(wildcard build/transfer/spec),--transfer build/transfer/spec)

clean:
	rm -rf build
