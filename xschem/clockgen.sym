v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VDD dir=inout}
L 7 130 -90 150 -90 {}
T {VDD} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VSS dir=inout}
L 7 130 -70 150 -70 {}
T {VSS} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=CLK dir=in}
L 4 -150 -90 -130 -90 {}
T {CLK} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=P1 dir=out}
L 4 130 -50 150 -50 {}
T {P1} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=P1B dir=out}
L 4 130 -30 150 -30 {}
T {P1B} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=P2 dir=out}
L 4 130 -10 150 -10 {}
T {P2} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=P2B dir=out}
L 4 130 10 150 10 {}
T {P2B} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=P1D dir=out}
L 4 130 30 150 30 {}
T {P1D} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=P1DB dir=out}
L 4 130 50 150 50 {}
T {P1DB} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=P2D dir=out}
L 4 130 70 150 70 {}
T {P2D} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=P2DB dir=out}
L 4 130 90 150 90 {}
T {P2DB} 125 86 0 1 0.2 0.2 {}
