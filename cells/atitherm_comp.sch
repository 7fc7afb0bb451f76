v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=bit}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=bitb}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MN0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="clocked tail, weak so that the decision spreads over a few nanoseconds"}
C {devices/lab_pin.sym} 120 570 0 0 {name=l1 lab=ct}
C {devices/lab_pin.sym} 80 600 0 0 {name=l2 lab=strobe}
C {devices/lab_pin.sym} 120 630 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 600 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=0.2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="input pair, small for low kickback"}
C {devices/lab_pin.sym} 20 370 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l7 lab=ct}
C {devices/lab_pin.sym} 20 400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN2 L=0.2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="input pair, small for low kickback"}
C {devices/lab_pin.sym} 220 370 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 430 0 0 {name=l11 lab=ct}
C {devices/lab_pin.sym} 220 400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="latch nmos"}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="latch nmos"}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="latch pmos"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="latch pmos"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="precharge"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=strobe}
C {devices/lab_pin.sym} 420 30 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="precharge"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=strobe}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="precharge"}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=strobe}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="precharge"}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=strobe}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X comment="soaks the strobe kick on vcm, which has no other capacitance here"}
C {devices/lab_pin.sym} 100 770 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 100 830 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="buffer, keeps the sr load off outn"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 880 0 0 0 {name=l48 lab=outn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l49 lab=setp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l50 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNI1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="buffer, keeps the sr load off outn"}
C {devices/lab_pin.sym} 920 170 0 0 {name=l51 lab=setp}
C {devices/lab_pin.sym} 880 200 0 0 {name=l52 lab=outn}
C {devices/lab_pin.sym} 920 230 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="buffer, keeps the sr load off outp"}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l56 lab=outp}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l57 lab=resetp}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l58 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="buffer, keeps the sr load off outp"}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l59 lab=resetp}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l60 lab=outp}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPA_q L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="nor pull-up"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l64 lab=resetp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l65 lab=nq}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l66 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPB_q L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="nor pull-up"}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l67 lab=nq}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l68 lab=bitb}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l69 lab=bit}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l70 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNA_q L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nor pull-down"}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l71 lab=bit}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l72 lab=resetp}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNB_q L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nor pull-down"}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l75 lab=bit}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l76 lab=bitb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPA_qb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="nor pull-up"}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l80 lab=setp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l81 lab=nqb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l82 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPB_qb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="nor pull-up"}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l83 lab=nqb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l84 lab=bit}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l85 lab=bitb}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l86 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNA_qb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nor pull-down"}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l87 lab=bitb}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l88 lab=setp}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNB_qb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="nor pull-down"}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l91 lab=bitb}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l92 lab=bit}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=Cw_ct m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l95 lab=ct}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 2300 0 0 0 {name=Cw_xp m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l97 lab=xp}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 2400 0 0 0 {name=Cw_xn m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l99 lab=xn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 2500 0 0 0 {name=Cw_outp m=1 value=3f comment="wire load estimate"}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=Cw_outn m=1 value=3f comment="wire load estimate"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l103 lab=outn}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 2700 0 0 0 {name=Cw_setp m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l105 lab=setp}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 2800 0 0 0 {name=Cw_resetp m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l107 lab=resetp}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 2900 0 0 0 {name=Cw_bit m=1 value=5f comment="wire load estimate"}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l109 lab=bit}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 3000 0 0 0 {name=Cw_bitb m=1 value=3f comment="wire load estimate"}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l111 lab=bitb}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l112 lab=vss}
