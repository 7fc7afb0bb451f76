v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum logic, pfets at 0.25 um against leakage} 40 210 0 0 0.2 0.2 {}
T {a is the input next to the output} 40 230 0 0 0.2 0.2 {}
N 40 -140 120 -140 {lab=vdda}
N 120 -140 160 -140 {lab=vdda}
N 160 -140 240 -140 {lab=vdda}
N 240 -140 280 -140 {lab=vdda}
N 120 -140 120 -110 {lab=vdda}
N 240 -140 240 -110 {lab=vdda}
N 160 -140 160 -80 {lab=vdda}
N 280 -140 280 -80 {lab=vdda}
N 120 -80 160 -80 {lab=vdda}
N 240 -80 280 -80 {lab=vdda}
N 40 -20 80 -20 {lab=a}
N 80 -80 80 -20 {lab=a}
N 80 -20 80 60 {lab=a}
N 40 140 80 140 {lab=b}
N 120 -50 120 0 {lab=y}
N 240 -50 240 0 {lab=y}
N 120 0 240 0 {lab=y}
N 120 0 120 30 {lab=y}
N 240 0 340 0 {lab=y}
N 120 90 120 110 {lab=s0}
N 120 60 160 60 {lab=vss}
N 120 140 160 140 {lab=vss}
N 160 60 160 140 {lab=vss}
N 160 140 160 200 {lab=vss}
N 120 170 120 200 {lab=vss}
N 40 200 120 200 {lab=vss}
N 120 200 160 200 {lab=vss}
C {devices/iopin.sym} 40 -140 0 1 {name=p1 lab=vdda}
C {devices/ipin.sym} 40 -20 0 0 {name=p2 lab=a}
C {devices/ipin.sym} 40 140 0 0 {name=p3 lab=b}
C {devices/opin.sym} 340 0 0 0 {name=p4 lab=y}
C {devices/iopin.sym} 40 200 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l1 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=Mp_0 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -80 0 0 {name=Mp_1 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mn_0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=Mn_1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
