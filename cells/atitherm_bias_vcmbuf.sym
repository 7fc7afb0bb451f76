v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=enb dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=nb dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vcm dir=out}
T {@symname} 0 -45 0 0 0.25 0.25 {hcenter=true}
T {@name} 100 -140 0 0 0.2 0.2 {}
T {vdda} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {en} -95 -66 0 0 0.2 0.2 {}
T {enb} -95 -26 0 0 0.2 0.2 {}
T {nb} -95 14 0 0 0.2 0.2 {}
T {inn} -95 54 0 0 0.2 0.2 {}
T {vcm} 95 -6 0 1 0.2 0.2 {}
