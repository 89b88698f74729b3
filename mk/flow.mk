# Test sequencer in the stock OpenROAD flow (sky130hd, slow and fast corners) into build/flow.
# Included by the main Makefile, or run alone from the project's root:
#     make -f mk/flow.mk flow
# Prints route_violations, setup_slack_ns and hold_slack_ns; the flow's outputs are never committed.

.PHONY: flow
flow:
	sh flow/run.sh build/flow
