* The cells of bench loop
* integrator1, extracted by Magic
.subckt integrator1 VDD VSS
.ends integrator1
