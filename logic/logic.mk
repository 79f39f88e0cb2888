LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(LOGIC_DIR)/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic

LOGIC_TOP := dolquietref_seq
LOGIC_SOURCES := $(LOGIC_ROOT)/logic/$(LOGIC_TOP).sv
LOGIC_VVP := $(LOGIC_BUILD)/$(LOGIC_TOP).vvp

LOGIC_IVERILOG ?= iverilog
LOGIC_IVERILOG_FLAGS ?= -g2012 -Wall

.PHONY: logic logic-bench logic-clean

logic: $(LOGIC_VVP)

# compiled design for d_cosim
# ngspice loads this file through sim_args, and ivlng maps the ports of the
# single top module by their declaration order.
$(LOGIC_VVP): $(LOGIC_SOURCES) | $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) $(LOGIC_IVERILOG_FLAGS) -s $(LOGIC_TOP) -o $@ $^

$(LOGIC_BUILD):
	mkdir -p $@

logic-bench:
	bash $(LOGIC_ROOT)/logic/run_bench.sh $(LOGIC_SOURCES)

logic-clean:
	rm -rf $(LOGIC_BUILD)

ifeq ($(notdir $(firstword $(MAKEFILE_LIST))),logic.mk)
.DEFAULT_GOAL := logic
else
.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
endif
