# SEQUENCER THROUGH THE KIT'S OPENROAD FLOW
PYTHON ?= python3
FLOW_OUT := build/flow
FLOW_WORK := $(FLOW_OUT)/work
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/corlex_seq/base
FLOW_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
FLOW_LIB := $(FLOW_PLATFORM)/lib/sg13g2_stdcell

.PHONY: flow flow-bench

flow:
	@mkdir -p $(FLOW_OUT)
	@flow/run.sh > $(FLOW_OUT)/flow.log 2>&1 || { tail -n 40 $(FLOW_OUT)/flow.log >&2; exit 1; }

# STA AT EACH CORNER
# $(1) corner, $(2) Liberty, $(3) RC scale
define flow_sta
	@mkdir -p $(FLOW_WORK)/sta
	@PLATFORM_DIR=$(FLOW_PLATFORM) CORLEX_LIB=$(2) CORLEX_RC_SCALE=$(3) \
	  CORLEX_ODB=$(FLOW_RESULTS)/6_final.odb CORLEX_SPEF=$(FLOW_WORK)/sta/$(1).spef \
	  openroad -no_init -no_splash -threads 2 -exit flow/sta.tcl > $(FLOW_WORK)/sta/$(1).rpt 2>&1 \
	  || { tail -n 40 $(FLOW_WORK)/sta/$(1).rpt >&2; exit 1; }
endef

# Slack is the worse of the slow corner (RC up 10%) and the fast one (RC down
# 10%). Power is read at typical (1.20 V, 25 C, nominal RC) with the clock at
# 5 MHz and the data activity that OpenSTA propagates from its default of 0.1
# transitions a clock at the inputs. The register clock pins and the tree carry
# nearly all of it, and an input activity of 0.004 moved it by only 2%.
flow-bench: flow
	$(call flow_sta,slow,$(FLOW_LIB)_slow_1p08V_125C.lib,1.1)
	$(call flow_sta,fast,$(FLOW_LIB)_fast_1p32V_m40C.lib,0.9)
	$(call flow_sta,typ,$(FLOW_LIB)_typ_1p20V_25C.lib,1.0)
	@PYTHONPATH=python $(PYTHON) -m corlex.flow_report \
	  --slow $(FLOW_WORK)/sta/slow.rpt --fast $(FLOW_WORK)/sta/fast.rpt \
	  --power $(FLOW_WORK)/sta/typ.rpt \
	  --route $(FLOW_WORK)/logs/ihp-sg13g2/corlex_seq/base/5_2_route.json
