v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
A 4 -50 0 36.0555 326.31 67.38 {}
A 4 -10 30 60 30 60 {}
A 4 -10 -30 60 270 60 {}
A 4 45 0 5 180 360 {}
L 4 50 0 60 0 {}
L 4 -40 -20 -17 -20 {}
L 4 -40 20 -17 20 {}
L 4 0 -40 0 -28 {}
L 4 0 28 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdda dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {a} -35 -34 0 0 0.15 0.15 {}
T {b} -35 6 0 0 0.15 0.15 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
