v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output driver for about 40 fF of switch gates and wire, pfet at 0.25 um against leakage} 40 130 0 0 0.2 0.2 {}
N 40 -120 120 -120 {lab=vdda}
N 120 -120 160 -120 {lab=vdda}
N 120 -120 120 -90 {lab=vdda}
N 160 -120 160 -60 {lab=vdda}
N 120 -60 160 -60 {lab=vdda}
N 40 0 80 0 {lab=a}
N 80 -60 80 0 {lab=a}
N 80 0 80 60 {lab=a}
N 120 -30 120 0 {lab=y}
N 120 0 120 30 {lab=y}
N 120 0 220 0 {lab=y}
N 120 60 160 60 {lab=vss}
N 160 60 160 120 {lab=vss}
N 120 90 120 120 {lab=vss}
N 40 120 120 120 {lab=vss}
N 120 120 160 120 {lab=vss}
C {devices/iopin.sym} 40 -120 0 1 {name=p1 lab=vdda}
C {devices/ipin.sym} 40 0 0 0 {name=p2 lab=a}
C {devices/opin.sym} 220 0 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 40 120 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Mp L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
