v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference} -40 -420 0 0 0.4 0.4 {}
T {vpm sink} 640 -420 0 0 0.4 0.4 {}
T {vcasp sink} 1180 -420 0 0 0.4 0.4 {}
T {ota reference} 1620 -420 0 0 0.4 0.4 {}
T {vcm divider and buffer} 1880 -420 0 0 0.4 0.4 {}
T {long for low noise,
stays on in power-down} 60 340 0 0 0.2 0.2 {}
T {passes the reference
gate onto nb while en} 120 -60 0 0 0.2 0.2 {}
T {nb to vss when off} 420 280 0 0 0.2 0.2 {}
T {2 uA, two units of the
reference width, long
for low noise} 640 500 0 0 0.2 0.2 {}
T {8 uA boost, short for
a small gate load on nb} 900 500 0 0 0.2 0.2 {}
T {mirror off in power-down,
long for low leakage} 800 -170 0 0 0.2 0.2 {}
T {mirror density, so vcasp
tracks the mirror vsg} 1040 -150 0 0 0.2 0.2 {}
T {cascode off
in power-down} 1400 -170 0 0 0.2 0.2 {}
T {1 uA} 1200 500 0 0 0.2 0.2 {}
T {4 uA boost, short for
a small gate load on nb} 1340 500 0 0 0.2 0.2 {}
T {1 uA} 1680 340 0 0 0.2 0.2 {}
N -200 -240 2720 -240 {lab=vdda}
N -200 480 2720 480 {lab=vss}
N -200 -80 40 -80 {lab=ibias}
N 40 -80 280 -80 {lab=ibias}
N 40 -80 40 200 {lab=ibias}
N 40 200 40 270 {lab=ibias}
N 0 300 -20 300 {lab=ibias}
N -20 300 -20 200 {lab=ibias}
N -20 200 40 200 {lab=ibias}
N -100 200 -20 200 {lab=ibias}
N -100 200 -100 270 {lab=ibias}
N -100 330 -100 480 {lab=vss}
N 40 330 40 480 {lab=vss}
N 280 -80 280 0 {lab=ibias}
N 220 0 280 0 {lab=ibias}
N 280 0 340 0 {lab=ibias}
N 220 0 220 30 {lab=ibias}
N 340 0 340 30 {lab=ibias}
N 220 90 220 120 {lab=nb}
N 340 90 340 120 {lab=nb}
N 220 120 280 120 {lab=nb}
N 280 120 340 120 {lab=nb}
N 280 120 280 160 {lab=nb}
N 280 160 380 160 {lab=nb}
N 380 160 500 160 {lab=nb}
N 500 160 560 160 {lab=nb}
N 380 160 380 330 {lab=nb}
N 380 390 380 480 {lab=vss}
N 500 160 500 210 {lab=nb}
N 500 270 500 480 {lab=vss}
N 720 -240 720 -170 {lab=vdda}
N 720 -110 720 -40 {lab=vpm}
N 720 -40 750 -40 {lab=vpm}
N 750 -40 860 -40 {lab=vpm}
N 860 -40 980 -40 {lab=vpm}
N 980 -40 1100 -40 {lab=vpm}
N 750 -40 750 240 {lab=vpm}
N 680 240 750 240 {lab=vpm}
N 750 240 820 240 {lab=vpm}
N 680 240 680 270 {lab=vpm}
N 820 240 820 270 {lab=vpm}
N 720 300 750 300 {lab=nb}
N 750 300 780 300 {lab=nb}
N 750 300 750 380 {lab=nb}
N 680 330 680 480 {lab=vss}
N 820 330 820 480 {lab=vss}
N 860 -40 860 10 {lab=vpm}
N 980 -40 980 90 {lab=vpm}
N 980 150 980 200 {lab=xpm}
N 980 200 980 270 {lab=xpm}
N 980 200 1040 200 {lab=xpm}
N 980 330 980 480 {lab=vss}
N 1240 -240 1240 -170 {lab=vdda}
N 1200 -140 1180 -140 {lab=vcasp}
N 1180 -140 1180 -80 {lab=vcasp}
N 1180 -80 1240 -80 {lab=vcasp}
N 1240 -110 1240 -80 {lab=vcasp}
N 1240 -80 1240 -40 {lab=vcasp}
N 1360 -240 1360 -170 {lab=vdda}
N 1360 -110 1360 -40 {lab=vcasp}
N 1240 -40 1360 -40 {lab=vcasp}
N 1360 -40 1460 -40 {lab=vcasp}
N 1460 -40 1540 -40 {lab=vcasp}
N 1240 -40 1240 270 {lab=vcasp}
N 1240 330 1240 480 {lab=vss}
N 1360 -40 1360 90 {lab=vcasp}
N 1360 150 1360 200 {lab=xcp}
N 1360 200 1360 270 {lab=xcp}
N 1360 200 1420 200 {lab=xcp}
N 1360 330 1360 480 {lab=vss}
N 1460 -40 1460 10 {lab=vcasp}
N 1660 270 1660 160 {lab=iota}
N 1660 160 1720 160 {lab=iota}
N 1720 160 1800 160 {lab=iota}
N 1720 160 1720 210 {lab=iota}
N 1660 330 1660 480 {lab=vss}
N 2200 -240 2200 -20 {lab=vdda}
N 2200 260 2200 480 {lab=vss}
N 2320 120 2720 120 {lab=vcm}
C {devices/iopin.sym} -200 -240 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 480 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -80 0 1 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=enb}
C {devices/ipin.sym} -200 40 0 0 {name=p6 lab=boost}
C {devices/opin.sym} 1100 -40 0 0 {name=p7 lab=vpm}
C {devices/opin.sym} 1540 -40 0 0 {name=p8 lab=vcasp}
C {devices/iopin.sym} 1800 160 0 0 {name=p9 lab=iota}
C {devices/opin.sym} 2720 120 0 0 {name=p10 lab=vcm}
C {sky130_fd_pr/nfet3_01v8.sym} 20 300 0 0 {name=MNref body=vss L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} -100 300 0 0 {name=Cw_ibias m=1 value=5f}
C {sky130_fd_pr/nfet3_01v8.sym} 200 60 0 0 {name=MNpass body=vss L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l5 lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 360 60 0 1 {name=MPpass body=vdda L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 1 {name=l7 lab=enb}
C {devices/capa.sym} 380 360 0 0 {name=Cw_nb m=1 value=10f}
C {sky130_fd_pr/nfet3_01v8.sym} 480 240 0 0 {name=MNoff body=vss L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 240 0 0 {name=l9 lab=enb}
C {devices/lab_pin.sym} 560 160 0 1 {name=l11 lab=nb}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -140 0 0 {name=MPpmup body=vdda L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l12 lab=en}
C {sky130_fd_pr/nfet3_01v8.sym} 700 300 0 1 {name=MNpm1 body=vss L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 300 0 0 {name=MNpm2 body=vss L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 380 0 0 {name=l16 lab=nb}
C {devices/capa.sym} 860 40 0 0 {name=Cw_vpm m=1 value=5f}
C {devices/lab_pin.sym} 860 70 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 960 120 0 0 {name=MNpms body=vss L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 120 0 0 {name=l18 lab=boost}
C {sky130_fd_pr/nfet3_01v8.sym} 960 300 0 0 {name=MNpmb body=vss L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 300 0 0 {name=l20 lab=nb}
C {devices/capa.sym} 1040 230 0 0 {name=Cw_xpm m=1 value=2f}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 -140 0 0 {name=MPcp body=vdda L=20 W=5.5 nf=1 mult=1 ad=1.595 as=1.595 pd=12.16 ps=12.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1340 -140 0 0 {name=MPcpup body=vdda L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -140 0 0 {name=l24 lab=en}
C {devices/capa.sym} 1460 40 0 0 {name=Cw_vcasp m=1 value=5f}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 300 0 0 {name=MNcp body=vss L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l27 lab=nb}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 120 0 0 {name=MNcps body=vss L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l29 lab=boost}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 300 0 0 {name=MNcpb body=vss L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l31 lab=nb}
C {devices/capa.sym} 1420 230 0 0 {name=Cw_xcp m=1 value=2f}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 300 0 0 {name=MNiota body=vss L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l34 lab=nb}
C {devices/capa.sym} 1720 240 0 0 {name=Cw_iota m=1 value=5f}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l36 lab=vss}
C {atitherm_bias_vcmbuf.sym} 2200 120 0 0 {name=xvcm}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l40 lab=vcm}
C {devices/lab_wire.sym} 1040 200 0 0 {name=l42 lab=xpm}
C {devices/lab_wire.sym} 1420 200 0 0 {name=l43 lab=xcp}
