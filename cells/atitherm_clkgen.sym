v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 -120 260 120 260 {}
L 4 -120 -260 -120 260 {}
L 4 120 -260 120 260 {}
L 4 0 -280 0 -260 {}
L 4 0 260 0 280 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -220 140 -220 {}
L 4 120 -180 140 -180 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 120 140 140 140 {}
L 4 120 220 140 220 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdda dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=clk dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=en dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=bit dir=in}
B 5 137.5 -222.5 142.5 -217.5 {name=p1 dir=out}
B 5 137.5 -182.5 142.5 -177.5 {name=p1b dir=out}
B 5 137.5 -142.5 142.5 -137.5 {name=p1e dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=p1eb dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=p2d dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=p2db dir=out}
B 5 137.5 17.5 142.5 22.5 {name=p2v dir=out}
B 5 137.5 57.5 142.5 62.5 {name=p2vb dir=out}
B 5 137.5 97.5 142.5 102.5 {name=pout dir=out}
B 5 137.5 137.5 142.5 142.5 {name=poutb dir=out}
B 5 137.5 217.5 142.5 222.5 {name=strobe dir=out}
T {vdda} 5 -255 0 0 0.2 0.2 {}
T {vss} 5 235 0 0 0.2 0.2 {}
T {clk} -115 -50 0 0 0.2 0.2 {}
T {en} -115 -10 0 0 0.2 0.2 {}
T {bit} -115 30 0 0 0.2 0.2 {}
T {p1} 115 -230 0 1 0.2 0.2 {}
T {p1b} 115 -190 0 1 0.2 0.2 {}
T {p1e} 115 -150 0 1 0.2 0.2 {}
T {p1eb} 115 -110 0 1 0.2 0.2 {}
T {p2d} 115 -70 0 1 0.2 0.2 {}
T {p2db} 115 -30 0 1 0.2 0.2 {}
T {p2v} 115 10 0 1 0.2 0.2 {}
T {p2vb} 115 50 0 1 0.2 0.2 {}
T {pout} 115 90 0 1 0.2 0.2 {}
T {poutb} 115 130 0 1 0.2 0.2 {}
T {strobe} 115 210 0 1 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} 125 -280 0 0 0.2 0.2 {}
