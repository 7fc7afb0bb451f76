v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=strobe dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=bit dir=out}
B 5 117.5 17.5 122.5 22.5 {name=bitb dir=out}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -120 0 0 0.2 0.2 {}
T {vdda} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {inp} -95 -46 0 0 0.2 0.2 {}
T {inn} -95 -6 0 0 0.2 0.2 {}
T {strobe} -95 34 0 0 0.2 0.2 {}
T {bit} 95 -26 0 1 0.2 0.2 {}
T {bitb} 95 14 0 1 0.2 0.2 {}
