v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 160 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 0 100 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ref_a dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ref_b dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=on dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=off dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=p1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=p1b dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=p2d dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p2db dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=p2v dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=p2vb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=bottom dir=inout}
T {vdda} 4 -135 0 0 0.15 0.15 {}
T {vss} 4 140 0 0 0.15 0.15 {}
T {ref_a} -75 -106 0 0 0.15 0.15 {}
T {ref_b} -75 -86 0 0 0.15 0.15 {}
T {on} -75 -46 0 0 0.15 0.15 {}
T {off} -75 -26 0 0 0.15 0.15 {}
T {p1} -75 -6 0 0 0.15 0.15 {}
T {p1b} -75 14 0 0 0.15 0.15 {}
T {p2d} -75 34 0 0 0.15 0.15 {}
T {p2db} -75 54 0 0 0.15 0.15 {}
T {p2v} -75 74 0 0 0.15 0.15 {}
T {p2vb} -75 94 0 0 0.15 0.15 {}
T {bottom} 30 -6 0 0 0.15 0.15 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
T {trim bit} -30 115 0 0 0.2 0.2 {}
