* The whole IP, for the decks that run it from its pins.
.include ../spice/stage1.spice
.include ../spice/integrator2.spice
.include ../spice/hebdel_core.spice
.include ../spice/cal_cosim.spice
.include ../spice/hebdel.spice
