v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 0 -30 {}
L 4 -20 30 0 30 {}
L 4 -20 -30 -20 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 180 360 {}
L 4 40 0 60 0 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdda dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {a} -35 -34 0 0 0.15 0.15 {}
T {b} -35 6 0 0 0.15 0.15 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
