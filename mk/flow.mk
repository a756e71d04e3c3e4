# CONTROLLER FLOW
# The stock flow on the controller, then timing at the slow and fast corners, outside signoff.
.PHONY: flow

flow:
	tclsh flow/run.tcl
