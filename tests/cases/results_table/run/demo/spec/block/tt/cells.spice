* The cells of bench block
.subckt comparator VDD VSS INP INN
.ends
