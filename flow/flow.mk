# pa_cal flow target
#
#   make flow   the stock OpenROAD flow of pa_cal (flow/run.sh) into
#               build/flow/main, then its figures from the flow's reports
# Fails when a stage fails or a report is missing or unreadable; the limits
# on the figures are the sign-off's (bench logic_flow).
export FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow/main

.PHONY: flow
flow:
	flow/run.sh $(FLOW_WORK)
	tclsh flow/figures.tcl -read $(FLOW_WORK)
