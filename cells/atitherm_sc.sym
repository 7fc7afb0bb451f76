v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 120 -260 120 300 {}
L 4 120 300 -120 300 {}
L 4 -120 300 -120 -260 {}
L 4 0 -280 0 -260 {}
L 4 0 300 0 320 {}
L 4 -140 -220 -120 -220 {}
L 4 -140 -200 -120 -200 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 -140 180 -120 180 {}
L 4 -140 200 -120 200 {}
L 4 -140 220 -120 220 {}
L 4 -140 240 -120 240 {}
L 4 -140 260 -120 260 {}
L 4 120 -40 140 -40 {}
L 4 120 40 140 40 {}
L 4 120 120 140 120 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdda dir=inout}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
B 5 -142.5 -222.5 -137.5 -217.5 {name=vbeh dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=vbel dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=inn dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=out dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=nint dir=out}
B 5 -142.5 -142.5 -137.5 -137.5 {name=rst dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=rstb dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=p1 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=p1b dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=p1e dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=p1eb dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=p2d dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=p2db dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=p2v dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=p2vb dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=pout dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=poutb dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=trim0 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=trim1 dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=trim2 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=trim3 dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=trim4 dir=in}
B 5 -142.5 237.5 -137.5 242.5 {name=ratio dir=in}
B 5 -142.5 257.5 -137.5 262.5 {name=ratiob dir=in}
T {vdda} 4 -275 0 0 0.15 0.15 {}
T {vss} 4 285 0 0 0.15 0.15 {}
T {vbeh} -115 -226 0 0 0.15 0.15 {}
T {vbel} -115 -206 0 0 0.15 0.15 {}
T {inn} 90 -46 0 0 0.15 0.15 {}
T {out} 90 34 0 0 0.15 0.15 {}
T {nint} 85 114 0 0 0.15 0.15 {}
T {rst} -115 -146 0 0 0.15 0.15 {}
T {rstb} -115 -126 0 0 0.15 0.15 {}
T {p1} -115 -86 0 0 0.15 0.15 {}
T {p1b} -115 -66 0 0 0.15 0.15 {}
T {p1e} -115 -46 0 0 0.15 0.15 {}
T {p1eb} -115 -26 0 0 0.15 0.15 {}
T {p2d} -115 -6 0 0 0.15 0.15 {}
T {p2db} -115 14 0 0 0.15 0.15 {}
T {p2v} -115 34 0 0 0.15 0.15 {}
T {p2vb} -115 54 0 0 0.15 0.15 {}
T {pout} -115 74 0 0 0.15 0.15 {}
T {poutb} -115 94 0 0 0.15 0.15 {}
T {trim0} -115 134 0 0 0.15 0.15 {}
T {trim1} -115 154 0 0 0.15 0.15 {}
T {trim2} -115 174 0 0 0.15 0.15 {}
T {trim3} -115 194 0 0 0.15 0.15 {}
T {trim4} -115 214 0 0 0.15 0.15 {}
T {ratio} -115 234 0 0 0.15 0.15 {}
T {ratiob} -115 254 0 0 0.15 0.15 {}
T {@name} 125 -275 0 0 0.2 0.2 {}
T {atitherm_sc} -50 -10 0 0 0.25 0.25 {}
