# Test-mode logic place and route

ifndef FLOW_MK_INCLUDED
FLOW_MK_INCLUDED := 1

ifeq ($(wildcard flow/run.py),)
$(error mk/flow.mk must be used from the project root)
endif

# Keep the default goal of an including Makefile
flow_saved_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) flow/run.py

ifeq ($(flow_saved_goal),)
ifeq ($(firstword $(MAKEFILE_LIST)),$(lastword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := flow
else
.DEFAULT_GOAL :=
endif
else
.DEFAULT_GOAL := $(flow_saved_goal)
endif

endif
