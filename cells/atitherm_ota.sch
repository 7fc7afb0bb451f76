v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=iota}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="iota diode, long for matching to the sources"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iota}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=iota}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP3 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="2 ua into the tail reference"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iota}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="tail reference diode"}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="1 ua into the vcn diode"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=iota}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=vcn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN4 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="narrow and long, vgs above the cascode by one vdsat"}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=vcn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP5 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="narrow and long, vsg above the cascode by one vdsat"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=vcp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN5 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="1 ua sink for the vcp diode"}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN0 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="10 ua tail, five reference units"}
C {devices/lab_pin.sym} 820 370 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 820 430 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN1 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide for tail headroom at ss_cold"}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=f1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MN2 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X comment="lvt and wide for tail headroom at ss_cold"}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l37 lab=f2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="8 ua, eight iota units"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 lab=iota}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 lab=f1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="8 ua, eight iota units"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=iota}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l47 lab=f2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="lvt cascode, gate from 0.66 v (ss_cold) to 1.05 v (ff_hot)"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 lab=f1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=m1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP7 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="lvt cascode, gate from 0.66 v (ss_cold) to 1.05 v (ff_hot)"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l53 lab=f2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l54 lab=vcp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="mirror cascode"}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=m1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l59 lab=s1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="mirror cascode"}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 lab=s2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN8 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="wide-swing mirror, long for output resistance"}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 lab=m1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN9 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="wide-swing mirror, long for output resistance"}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l69 lab=s2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l70 lab=m1}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CL model=cap_mim_m3_1 W=20 L=15 MF=1 spiceprefix=X comment="sets the unity-gain frequency in the non-overlap gap, where the bottom plates float"}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CBP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X comment="holds vcp against the cascode gate swing"}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l75 lab=vcp}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CBN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X comment="holds vcn against the cascode gate swing"}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l77 lab=vcn}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="source gates to vdda when off"}
C {devices/lab_pin.sym} 20 370 0 0 {name=l79 lab=vdda}
C {devices/lab_pin.sym} -20 400 0 0 {name=l80 lab=en}
C {devices/lab_pin.sym} 20 430 0 0 {name=l81 lab=iota}
C {devices/lab_pin.sym} 20 400 0 0 {name=l82 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="cascode gates to vdda when off"}
C {devices/lab_pin.sym} 220 370 0 0 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 180 400 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 220 430 0 0 {name=l85 lab=vcp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l86 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="tail gates to vss when off"}
C {devices/lab_pin.sym} 420 370 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l88 lab=enb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="cascode gates to vss when off"}
C {devices/lab_pin.sym} 620 370 0 0 {name=l91 lab=vcn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l92 lab=enb}
C {devices/lab_pin.sym} 620 430 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 1700 0 0 0 {name=Cw_iota m=1 value=5f comment="wire load estimate"}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l95 lab=iota}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=Cw_vbn m=1 value=5f comment="wire load estimate"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 1900 0 0 0 {name=Cw_vcn m=1 value=3f comment="wire load estimate"}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l99 lab=vcn}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=Cw_vcp m=1 value=3f comment="wire load estimate"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l101 lab=vcp}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 2100 0 0 0 {name=Cw_tail m=1 value=3f comment="wire load estimate"}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l103 lab=tail}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=Cw_f1 m=1 value=4f comment="wire load estimate"}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l105 lab=f1}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 2300 0 0 0 {name=Cw_f2 m=1 value=4f comment="wire load estimate"}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l107 lab=f2}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 2400 0 0 0 {name=Cw_m1 m=1 value=4f comment="wire load estimate"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l109 lab=m1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 2500 0 0 0 {name=Cw_s1 m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l111 lab=s1}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=Cw_s2 m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 2700 0 0 0 {name=Cw_out m=1 value=8f comment="wire load estimate"}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l116 lab=vss}
