v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one trim bit: its units sample ref_a in phase 1 and move to ref_b for bit 1; an unused bit parks on vss} -100 -200 0 0 0.3 0.3 {}
T {every switch 0.42 / 0.15, the smallest, since a trim unit is only 2.65 fF} -100 -170 0 0 0.25 0.25 {}
T {an unused bit parks on vss, which does not move between the phases} 300 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -120 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -100 -90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -40 0 0 {name=p3 lab=ref_a}
C {devices/ipin.sym} -100 -10 0 0 {name=p4 lab=ref_b}
C {devices/ipin.sym} -100 50 0 0 {name=p6 lab=on}
C {devices/ipin.sym} -100 80 0 0 {name=p7 lab=off}
C {devices/ipin.sym} -100 130 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -100 160 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -100 190 0 0 {name=p10 lab=p2d}
C {devices/ipin.sym} -100 220 0 0 {name=p11 lab=p2db}
C {devices/ipin.sym} -100 250 0 0 {name=p12 lab=p2v}
C {devices/ipin.sym} -100 280 0 0 {name=p13 lab=p2vb}
C {devices/iopin.sym} 980 150 0 0 {name=p14 lab=bottom}
T {reference select} 100 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -30 0 0 {name=MNa L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -30 0 0 {name=MPa L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 -60 220 -60 {lab=ref_a}
N 120 0 220 0 {lab=ra}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l1 lab=ref_a}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l3 lab=off}
C {devices/lab_pin.sym} 120 -30 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l5 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -30 0 0 {name=MNpa L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 0 320 0 {lab=ra}
N 320 0 420 0 {lab=ra}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 lab=off}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 330 0 0 {name=MNb L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 330 0 0 {name=MPb L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 300 220 300 {lab=rb}
N 120 360 220 360 {lab=ref_b}
C {devices/lab_pin.sym} 120 360 0 0 {name=l11 lab=ref_b}
C {devices/lab_pin.sym} 80 330 0 0 {name=l12 lab=on}
C {devices/lab_pin.sym} 180 330 0 0 {name=l13 lab=off}
C {devices/lab_pin.sym} 120 330 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 330 2 0 {name=l15 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 330 0 0 {name=MNpb L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 300 320 300 {lab=rb}
N 320 300 420 300 {lab=rb}
C {devices/lab_pin.sym} 320 360 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 280 330 0 0 {name=l17 lab=off}
C {devices/lab_pin.sym} 320 330 2 0 {name=l19 lab=vss}
T {bottom-plate switches} 520 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 30 0 0 {name=MN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 30 0 0 {name=MP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 0 520 0 {lab=ra}
N 520 0 620 0 {lab=ra}
N 520 60 620 60 {lab=bottom}
C {devices/lab_pin.sym} 480 30 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 580 30 0 0 {name=l22 lab=p1b}
C {devices/lab_pin.sym} 520 30 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 30 2 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 30 0 0 {name=MN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 30 0 0 {name=MP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 0 720 0 {lab=ra}
N 720 0 820 0 {lab=ra}
N 620 60 720 60 {lab=bottom}
N 720 60 820 60 {lab=bottom}
N 820 60 900 60 {lab=bottom}
C {devices/lab_pin.sym} 680 30 0 0 {name=l25 lab=p2d}
C {devices/lab_pin.sym} 780 30 0 0 {name=l26 lab=p2db}
C {devices/lab_pin.sym} 720 30 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 30 2 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 270 0 0 {name=MN3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 270 0 0 {name=MP3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 300 620 300 {lab=rb}
N 620 300 720 300 {lab=rb}
N 620 240 720 240 {lab=bottom}
N 720 240 900 240 {lab=bottom}
N 900 60 900 150 {lab=bottom}
N 900 150 900 240 {lab=bottom}
N 900 150 980 150 {lab=bottom}
C {devices/lab_pin.sym} 580 270 0 0 {name=l29 lab=p2v}
C {devices/lab_pin.sym} 680 270 0 0 {name=l30 lab=p2vb}
C {devices/lab_pin.sym} 620 270 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 270 2 0 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 820 0 2 0 {name=l37 lab=ra}
C {devices/lab_pin.sym} 420 300 2 0 {name=l38 lab=rb}
