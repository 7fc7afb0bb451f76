v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seen rises only after g has fallen and gb has risen, plus a delay} 0 -260 0 0 0.3 0.3 {}
T {long nfet puts the threshold near vdda, so gb must be nearly high} 0 -220 0 0 0.2 0.2 {}
T {series pfets of the NOR need g well below half supply} 220 200 0 0 0.2 0.2 {}
T {long nfet and gate capacitor delay the rise of seen} 400 -220 0 0 0.2 0.2 {}
T {restores the slow edge} 640 200 0 0 0.2 0.2 {}
N 0 -160 800 -160 {lab=vdda}
N 0 160 800 160 {lab=vss}
N 0 0 80 0 {lab=gb}
N 80 -60 80 0 {lab=gb}
N 80 0 80 60 {lab=gb}
N 120 -90 120 -160 {lab=vdda}
N 120 -60 150 -60 {lab=vdda}
N 150 -60 150 -160 {lab=vdda}
N 120 90 120 160 {lab=vss}
N 120 60 150 60 {lab=vss}
N 150 60 150 160 {lab=vss}
N 120 -30 120 0 {lab=gb_n}
N 120 0 120 30 {lab=gb_n}
N 120 0 200 0 {lab=gb_n}
N 200 0 200 20 {lab=gb_n}
N 200 20 220 20 {lab=gb_n}
N 170 60 170 160 {lab=vss}
N 0 -100 190 -100 {lab=g}
N 190 -100 190 -20 {lab=g}
N 190 -20 220 -20 {lab=g}
N 260 -40 260 -160 {lab=vdda}
N 260 40 260 160 {lab=vss}
N 320 0 420 0 {lab=open}
N 360 60 360 160 {lab=vss}
N 420 -60 420 0 {lab=open}
N 420 0 420 60 {lab=open}
N 460 -90 460 -160 {lab=vdda}
N 460 -60 490 -60 {lab=vdda}
N 490 -60 490 -160 {lab=vdda}
N 460 90 460 160 {lab=vss}
N 460 60 490 60 {lab=vss}
N 490 60 490 160 {lab=vss}
N 460 -30 460 0 {lab=slow}
N 460 0 460 30 {lab=slow}
N 460 0 540 0 {lab=slow}
N 540 0 540 60 {lab=slow}
N 540 0 660 0 {lab=slow}
N 580 30 580 60 {lab=vss}
N 580 60 580 90 {lab=vss}
N 580 90 580 160 {lab=vss}
N 620 60 620 160 {lab=vss}
N 660 -60 660 0 {lab=slow}
N 660 0 660 60 {lab=slow}
N 700 -90 700 -160 {lab=vdda}
N 700 -60 730 -60 {lab=vdda}
N 730 -60 730 -160 {lab=vdda}
N 700 90 700 160 {lab=vss}
N 700 60 730 60 {lab=vss}
N 730 60 730 160 {lab=vss}
N 700 -30 700 0 {lab=seen}
N 700 0 700 30 {lab=seen}
N 700 0 800 0 {lab=seen}
C {devices/iopin.sym} 0 -160 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} 0 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=g}
C {devices/ipin.sym} 0 0 0 0 {name=p4 lab=gb}
C {devices/opin.sym} 800 0 0 0 {name=p5 lab=seen}
C {devices/lab_wire.sym} 170 0 0 0 {name=l1 lab=gb_n}
C {devices/lab_wire.sym} 380 0 0 0 {name=l2 lab=open}
C {devices/lab_wire.sym} 500 0 0 0 {name=l3 lab=slow}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=Mp_gb L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mn_gb L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 170 30 0 0 {name=Cw_gb_n m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_nor2.sym} 260 0 0 0 {name=xopen}
C {devices/capa.sym} 360 30 0 0 {name=Cw_open m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=Mp_delay L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=Mn_delay L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=Mc_delay L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 620 30 0 0 {name=Cw_slow m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 680 -60 0 0 {name=Mp_restore L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=Mn_restore L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
