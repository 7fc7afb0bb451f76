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
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdda dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=en dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=enb dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=iota dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=inp dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -140 0 0 0.2 0.2 {}
T {vdda} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {en} -95 -86 0 0 0.2 0.2 {}
T {enb} -95 -46 0 0 0.2 0.2 {}
T {iota} -95 -6 0 0 0.2 0.2 {}
T {inp} -95 34 0 0 0.2 0.2 {}
T {inn} -95 74 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
