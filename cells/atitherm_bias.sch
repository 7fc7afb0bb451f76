v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=enb}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=boost}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vpm}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vcasp}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=iota}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNref L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference diode, stays on in power-down, long for low noise} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MNpass L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias line pass gate} 280 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPpass L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias line pass gate} 520 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNoff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bias line to vss when off} 760 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNpm1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of the 2 ua mirror reference sink, width of mnref, long for low noise} 1000 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=vpm}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNpm2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of the 2 ua mirror reference sink, width of mnref, long for low noise} 1240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vpm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNpmb L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 ua boost, short for a small gate load on nb} 1480 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=xpm}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNpms L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost switch} 1720 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=vpm}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=boost}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=xpm}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPpmup L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror off in power-down, long for low leakage} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=vpm}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=MNcp L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 ua cascode bias sink} 280 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 210 0 0 {name=l37 lab=vcasp}
C {devices/lab_pin.sym} 220 240 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 260 240 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MNcpb L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 ua boost, short for a small gate load on nb} 520 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 210 0 0 {name=l41 lab=xcp}
C {devices/lab_pin.sym} 460 240 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 500 270 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 240 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=MNcps L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost switch} 760 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 210 0 0 {name=l45 lab=vcasp}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=boost}
C {devices/lab_pin.sym} 740 270 0 0 {name=l47 lab=xcp}
C {devices/lab_pin.sym} 740 240 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=MPcp L=20 W=5.5 nf=1 mult=1 ad=1.595 as=1.595 pd=12.16 ps=12.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror density, so vcasp tracks the mirror vsg} 1000 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 210 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 940 240 0 0 {name=l50 lab=vcasp}
C {devices/lab_pin.sym} 980 270 0 0 {name=l51 lab=vcasp}
C {devices/lab_pin.sym} 980 240 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPcpup L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode off in power-down} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l55 lab=vcasp}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MNiota L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 ua ota reference sink} 1480 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l57 lab=iota}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l58 lab=nb}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MPvcm L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vcm divider switch, long because a short one leaks 80 na at ff_hot} 1720 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l63 lab=xvcm}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPvcmh L=8 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=4.36 ps=4.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {upper half of vcm divider, own well, about 1 ua} 40 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l65 lab=xvcm}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 20 510 0 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 20 480 0 0 {name=l68 lab=xvcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 480 0 0 {name=MPvcml L=8 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=4.36 ps=4.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lower half of vcm divider, own well} 280 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 450 0 0 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 220 480 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 260 510 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 260 480 0 0 {name=l72 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=MNvcmoff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vcm to vss when off} 520 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 450 0 0 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 460 480 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 500 510 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 480 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 480 0 0 {name=Cvcm model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {1.5 pf against comparator kickback} 760 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 450 0 0 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 720 510 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 960 480 0 0 {name=Cw_nb m=1 value=10f}
C {devices/lab_pin.sym} 960 450 0 0 {name=l79 lab=nb}
C {devices/lab_pin.sym} 960 510 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1200 480 0 0 {name=Cw_vpm m=1 value=5f}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l81 lab=vpm}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1440 480 0 0 {name=Cw_vcasp m=1 value=5f}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l83 lab=vcasp}
C {devices/lab_pin.sym} 1440 510 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1680 480 0 0 {name=Cw_iota m=1 value=5f}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l85 lab=iota}
C {devices/lab_pin.sym} 1680 510 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 0 720 0 0 {name=Cw_vcm m=1 value=5f}
C {devices/lab_pin.sym} 0 690 0 0 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 0 750 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 240 720 0 0 {name=Cw_ibias m=1 value=5f}
C {devices/lab_pin.sym} 240 690 0 0 {name=l89 lab=ibias}
C {devices/lab_pin.sym} 240 750 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 480 720 0 0 {name=Cw_xpm m=1 value=2f}
C {devices/lab_pin.sym} 480 690 0 0 {name=l91 lab=xpm}
C {devices/lab_pin.sym} 480 750 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 720 720 0 0 {name=Cw_xcp m=1 value=2f}
C {devices/lab_pin.sym} 720 690 0 0 {name=l93 lab=xcp}
C {devices/lab_pin.sym} 720 750 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 960 720 0 0 {name=Cw_xvcm m=1 value=2f}
C {devices/lab_pin.sym} 960 690 0 0 {name=l95 lab=xvcm}
C {devices/lab_pin.sym} 960 750 0 0 {name=l96 lab=vss}
