FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

.PHONY: flow

# sequencer through the stock flow
flow:
	bash $(FLOW_DIR)/run.sh

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
