v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -60 110 -60 {}
L 4 110 -60 110 60 {}
L 4 110 60 -110 60 {}
L 4 -110 60 -110 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 20 -110 20 {}
L 4 110 -20 130 -20 {}
L 4 110 20 130 20 {}
L 4 -60 60 -60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -132.5 -22.5 -127.5 -17.5 {name=vpm dir=inout}
B 5 -132.5 17.5 -127.5 22.5 {name=vcasp dir=inout}
B 5 127.5 -22.5 132.5 -17.5 {name=vbeh dir=inout}
B 5 127.5 17.5 132.5 22.5 {name=vbel dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=enb dir=inout}
T {vdda} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {vpm} -105 -27 0 0 0.2 0.2 {}
T {vcasp} -105 13 0 0 0.2 0.2 {}
T {vbeh} 105 -27 0 1 0.2 0.2 {}
T {vbel} 105 13 0 1 0.2 0.2 {}
T {enb} -55 40 0 0 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.25 0.25 {}
T {@name} -100 65 0 0 0.25 0.25 {}
