v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {atitherm_sc: bit 0 adds alpha.Cu.dVBE to Cint, bit 1 takes Cu.VBE_H plus the trim packet away} 0 -620 0 0 0.5 0.5 {}
T {every set samples in phase 1; the bit only picks which bottom plates move in phase 2} 0 -570 0 0 0.3 0.3 {}
T {ratio high: CDR0 to CDR2 move in every phase 2 and CD3, CD4 park on vss, so bit 1 moves the vbe packet less 3.Cu.dVBE} 0 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vbeh}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=vbel}
C {devices/iopin.sym} 4980 -300 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} 4980 -90 0 0 {name=p7 lab=out}
C {devices/opin.sym} 4980 -180 0 0 {name=p25 lab=nint}
C {devices/ipin.sym} -400 -200 0 0 {name=p8 lab=rst}
C {devices/ipin.sym} -400 -170 0 0 {name=p9 lab=rstb}
C {devices/ipin.sym} -400 -140 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -400 -110 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=p1e}
C {devices/ipin.sym} -400 -50 0 0 {name=p13 lab=p1eb}
C {devices/ipin.sym} -400 -20 0 0 {name=p14 lab=p2d}
C {devices/ipin.sym} -400 10 0 0 {name=p15 lab=p2db}
C {devices/ipin.sym} -400 40 0 0 {name=p16 lab=p2v}
C {devices/ipin.sym} -400 70 0 0 {name=p17 lab=p2vb}
C {devices/ipin.sym} -400 100 0 0 {name=p18 lab=pout}
C {devices/ipin.sym} -400 130 0 0 {name=p19 lab=poutb}
C {devices/ipin.sym} -400 180 0 0 {name=p20 lab=trim0}
C {devices/ipin.sym} -400 210 0 0 {name=p21 lab=trim1}
C {devices/ipin.sym} -400 240 0 0 {name=p22 lab=trim2}
C {devices/ipin.sym} -400 270 0 0 {name=p23 lab=trim3}
C {devices/ipin.sym} -400 300 0 0 {name=p24 lab=trim4}
C {devices/ipin.sym} -400 350 0 0 {name=p26 lab=ratio}
C {devices/ipin.sym} -400 380 0 0 {name=p27 lab=ratiob}

T {vbe set} 60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -240 0 0 {name=CV model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {cu 200 fF with the 0.15 um edge growth of the model} 120 -260 0 0 0.2 0.2 {}
N 100 -300 100 -270 {lab=inn}
N 100 -210 100 -150 {lab=bv}
C {sky130_fd_pr/nfet_01v8.sym} 80 -120 0 0 {name=MN4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l1 lab=p1}
C {devices/lab_pin.sym} 100 -120 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -120 0 0 {name=MN5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l4 lab=p2d}
C {devices/lab_pin.sym} 200 -120 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l6 lab=vss}
N 100 -150 200 -150 {lab=bv}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -120 0 0 {name=MN6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -120 0 0 {name=MP4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 200 -150 300 -150 {lab=bv}
N 300 -150 400 -150 {lab=bv}
N 300 -90 400 -90 {lab=vbeh}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l7 lab=p2v}
C {devices/lab_pin.sym} 300 -120 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l9 lab=p2vb}
C {devices/lab_pin.sym} 400 -120 2 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l11 lab=vbeh}
C {devices/lab_pin.sym} 400 -150 2 0 {name=l12 lab=bv}
T {wide lvt switches settle the 0.8 V of vbeh at ss and 0 C within the phase;} 60 -60 0 0 0.2 0.2 {}
T {cint has let go before they open} 60 -40 0 0 0.2 0.2 {}

T {delta-vbe set: CDR0 to CDR2 move in both modes, CD3 and CD4 only in classic} 480 -420 0 0 0.3 0.3 {}
T {drawn as 3 x 3 around CV, rows CDR0 dummy CD3 / dummy CV CDR1 / CD4 CDR2 dummy, so the three and all five share the centroid of CV} 480 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -240 0 0 {name=CD3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -240 0 0 {name=CD4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -240 0 0 {name=CDR0 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -240 0 0 {name=CDR1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -240 0 0 {name=CDR2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 500 -300 500 -270 {lab=inn}
N 580 -300 580 -270 {lab=inn}
N 660 -300 660 -270 {lab=inn}
N 740 -300 740 -270 {lab=inn}
N 820 -300 820 -270 {lab=inn}
N 660 -210 740 -210 {lab=bdr}
N 740 -210 820 -210 {lab=bdr}
N 820 -210 900 -210 {lab=bdr}
N 900 -210 900 -150 {lab=bdr}
N 500 -210 580 -210 {lab=bdc}
N 580 -210 580 70 {lab=bdc}
N 580 70 900 70 {lab=bdc}

T {CDR0 to CDR2, 600 fF} 880 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -120 0 0 {name=MN7 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -120 0 0 {name=MP5 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 900 -150 1000 -150 {lab=bdr}
N 900 -90 1000 -90 {lab=vbeh}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 900 -120 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 1000 -120 2 0 {name=l16 lab=vdda}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l17 lab=vbeh}
T {samples vbeh} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -120 0 0 {name=MN8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -120 0 0 {name=MP6 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1000 -150 1100 -150 {lab=bdr}
N 1100 -150 1200 -150 {lab=bdr}
N 1100 -90 1200 -90 {lab=hr}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l18 lab=p2v}
C {devices/lab_pin.sym} 1100 -120 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1160 -120 0 0 {name=l20 lab=p2vb}
C {devices/lab_pin.sym} 1200 -120 2 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l22 lab=hr}
T {bit 1: holds vbeh, or moves to vbel in ratio} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -120 0 0 {name=MN9 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -120 0 0 {name=MP7 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1200 -150 1300 -150 {lab=bdr}
N 1300 -150 1400 -150 {lab=bdr}
N 1300 -90 1400 -90 {lab=vbel}
C {devices/lab_pin.sym} 1260 -120 0 0 {name=l23 lab=p2d}
C {devices/lab_pin.sym} 1300 -120 2 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1360 -120 0 0 {name=l25 lab=p2db}
C {devices/lab_pin.sym} 1400 -120 2 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l27 lab=vbel}
C {devices/lab_pin.sym} 1400 -150 2 0 {name=l28 lab=bdr}
T {bit 0: moves to vbel} 1280 -60 0 0 0.2 0.2 {}

T {CD3 and CD4, 400 fF, switched as the three but through the mode select} 880 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 100 0 0 {name=MN15 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MP13 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 900 70 1000 70 {lab=bdc}
N 900 130 1000 130 {lab=rac}
C {devices/lab_pin.sym} 860 100 0 0 {name=l176 lab=p1}
C {devices/lab_pin.sym} 900 100 2 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 960 100 0 0 {name=l178 lab=p1b}
C {devices/lab_pin.sym} 1000 100 2 0 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 900 130 0 0 {name=l180 lab=rac}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 100 0 0 {name=MN16 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=MP14 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1000 70 1100 70 {lab=bdc}
N 1100 70 1200 70 {lab=bdc}
N 1100 130 1200 130 {lab=rac}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l181 lab=p2v}
C {devices/lab_pin.sym} 1100 100 2 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l183 lab=p2vb}
C {devices/lab_pin.sym} 1200 100 2 0 {name=l184 lab=vdda}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l185 lab=rac}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 100 0 0 {name=MN17 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MP15 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1200 70 1300 70 {lab=bdc}
N 1300 70 1400 70 {lab=bdc}
N 1300 130 1400 130 {lab=rbc}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l186 lab=p2d}
C {devices/lab_pin.sym} 1300 100 2 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l188 lab=p2db}
C {devices/lab_pin.sym} 1400 100 2 0 {name=l189 lab=vdda}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l190 lab=rbc}
C {devices/lab_pin.sym} 1400 70 2 0 {name=l228 lab=bdc}

T {trim, t = trim - 16: bits 0 to 3 add units in the sense of the vbe packet, bit 4 clear takes sixteen away} 1600 -420 0 0 0.3 0.3 {}
T {each unit 1 x 1 um, 2.65 fF at tt because the model grows each edge by 0.15 um} 1600 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -240 0 0 {name=CT0_0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 1800 -300 1800 -270 {lab=inn}
N 1800 -210 1800 0 {lab=bt0}
C {atitherm_sc_trimbit.sym} 1700 0 0 0 {name=xtrim0}
C {devices/lab_pin.sym} 1700 -140 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1700 160 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l31 lab=vbel}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=l32 lab=vbeh}
C {devices/lab_pin.sym} 1600 -40 0 0 {name=l34 lab=trim0}
C {devices/lab_pin.sym} 1600 -20 0 0 {name=l35 lab=trimb0}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l36 lab=p1}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l37 lab=p1b}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l38 lab=p2d}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l39 lab=p2db}
C {devices/lab_pin.sym} 1600 80 0 0 {name=l40 lab=p2v}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l41 lab=p2vb}
C {devices/lab_pin.sym} 1800 -120 2 0 {name=l42 lab=bt0}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -240 0 0 {name=CT1_0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -240 0 0 {name=CT1_1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2160 -300 2160 -270 {lab=inn}
N 2200 -300 2200 -270 {lab=inn}
N 2160 -210 2200 -210 {lab=bt1}
N 2200 -210 2200 0 {lab=bt1}
C {atitherm_sc_trimbit.sym} 2100 0 0 0 {name=xtrim1}
C {devices/lab_pin.sym} 2100 -140 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2000 -100 0 0 {name=l45 lab=vbel}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l46 lab=vbeh}
C {devices/lab_pin.sym} 2000 -40 0 0 {name=l48 lab=trim1}
C {devices/lab_pin.sym} 2000 -20 0 0 {name=l49 lab=trimb1}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 2000 20 0 0 {name=l51 lab=p1b}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l52 lab=p2d}
C {devices/lab_pin.sym} 2000 60 0 0 {name=l53 lab=p2db}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l54 lab=p2v}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l55 lab=p2vb}
C {devices/lab_pin.sym} 2200 -120 2 0 {name=l56 lab=bt1}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 -240 0 0 {name=CT2_0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -240 0 0 {name=CT2_1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -240 0 0 {name=CT2_2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -240 0 0 {name=CT2_3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2480 -300 2480 -270 {lab=inn}
N 2520 -300 2520 -270 {lab=inn}
N 2560 -300 2560 -270 {lab=inn}
N 2600 -300 2600 -270 {lab=inn}
N 2480 -210 2520 -210 {lab=bt2}
N 2520 -210 2560 -210 {lab=bt2}
N 2560 -210 2600 -210 {lab=bt2}
N 2600 -210 2600 0 {lab=bt2}
C {atitherm_sc_trimbit.sym} 2500 0 0 0 {name=xtrim2}
C {devices/lab_pin.sym} 2500 -140 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2400 -100 0 0 {name=l59 lab=vbel}
C {devices/lab_pin.sym} 2400 -80 0 0 {name=l60 lab=vbeh}
C {devices/lab_pin.sym} 2400 -40 0 0 {name=l62 lab=trim2}
C {devices/lab_pin.sym} 2400 -20 0 0 {name=l63 lab=trimb2}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l64 lab=p1}
C {devices/lab_pin.sym} 2400 20 0 0 {name=l65 lab=p1b}
C {devices/lab_pin.sym} 2400 40 0 0 {name=l66 lab=p2d}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l67 lab=p2db}
C {devices/lab_pin.sym} 2400 80 0 0 {name=l68 lab=p2v}
C {devices/lab_pin.sym} 2400 100 0 0 {name=l69 lab=p2vb}
C {devices/lab_pin.sym} 2600 -120 2 0 {name=l70 lab=bt2}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -240 0 0 {name=CT3_0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -240 0 0 {name=CT3_1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -240 0 0 {name=CT3_2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -240 0 0 {name=CT3_3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -240 0 0 {name=CT3_4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -240 0 0 {name=CT3_5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -240 0 0 {name=CT3_6 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -240 0 0 {name=CT3_7 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2720 -300 2720 -270 {lab=inn}
N 2760 -300 2760 -270 {lab=inn}
N 2800 -300 2800 -270 {lab=inn}
N 2840 -300 2840 -270 {lab=inn}
N 2880 -300 2880 -270 {lab=inn}
N 2920 -300 2920 -270 {lab=inn}
N 2960 -300 2960 -270 {lab=inn}
N 3000 -300 3000 -270 {lab=inn}
N 2720 -210 2760 -210 {lab=bt3}
N 2760 -210 2800 -210 {lab=bt3}
N 2800 -210 2840 -210 {lab=bt3}
N 2840 -210 2880 -210 {lab=bt3}
N 2880 -210 2920 -210 {lab=bt3}
N 2920 -210 2960 -210 {lab=bt3}
N 2960 -210 3000 -210 {lab=bt3}
N 3000 -210 3000 0 {lab=bt3}
C {atitherm_sc_trimbit.sym} 2900 0 0 0 {name=xtrim3}
C {devices/lab_pin.sym} 2900 -140 0 0 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 2900 160 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2800 -100 0 0 {name=l73 lab=vbel}
C {devices/lab_pin.sym} 2800 -80 0 0 {name=l74 lab=vbeh}
C {devices/lab_pin.sym} 2800 -40 0 0 {name=l76 lab=trim3}
C {devices/lab_pin.sym} 2800 -20 0 0 {name=l77 lab=trimb3}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l78 lab=p1}
C {devices/lab_pin.sym} 2800 20 0 0 {name=l79 lab=p1b}
C {devices/lab_pin.sym} 2800 40 0 0 {name=l80 lab=p2d}
C {devices/lab_pin.sym} 2800 60 0 0 {name=l81 lab=p2db}
C {devices/lab_pin.sym} 2800 80 0 0 {name=l82 lab=p2v}
C {devices/lab_pin.sym} 2800 100 0 0 {name=l83 lab=p2vb}
C {devices/lab_pin.sym} 3000 -120 2 0 {name=l84 lab=bt3}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -240 0 0 {name=CT4_0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 -240 0 0 {name=CT4_1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 -240 0 0 {name=CT4_2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -240 0 0 {name=CT4_3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 -240 0 0 {name=CT4_4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -240 0 0 {name=CT4_5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 -240 0 0 {name=CT4_6 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 -240 0 0 {name=CT4_7 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 -240 0 0 {name=CT4_8 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 -240 0 0 {name=CT4_9 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -240 0 0 {name=CT4_10 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 -240 0 0 {name=CT4_11 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 -240 0 0 {name=CT4_12 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3820 -240 0 0 {name=CT4_13 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 -240 0 0 {name=CT4_14 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -240 0 0 {name=CT4_15 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 3300 -300 3300 -270 {lab=inn}
N 3340 -300 3340 -270 {lab=inn}
N 3380 -300 3380 -270 {lab=inn}
N 3420 -300 3420 -270 {lab=inn}
N 3460 -300 3460 -270 {lab=inn}
N 3500 -300 3500 -270 {lab=inn}
N 3540 -300 3540 -270 {lab=inn}
N 3580 -300 3580 -270 {lab=inn}
N 3620 -300 3620 -270 {lab=inn}
N 3660 -300 3660 -270 {lab=inn}
N 3700 -300 3700 -270 {lab=inn}
N 3740 -300 3740 -270 {lab=inn}
N 3780 -300 3780 -270 {lab=inn}
N 3820 -300 3820 -270 {lab=inn}
N 3860 -300 3860 -270 {lab=inn}
N 3900 -300 3900 -270 {lab=inn}
N 3300 -210 3340 -210 {lab=bt4}
N 3340 -210 3380 -210 {lab=bt4}
N 3380 -210 3420 -210 {lab=bt4}
N 3420 -210 3460 -210 {lab=bt4}
N 3460 -210 3500 -210 {lab=bt4}
N 3500 -210 3540 -210 {lab=bt4}
N 3540 -210 3580 -210 {lab=bt4}
N 3580 -210 3620 -210 {lab=bt4}
N 3620 -210 3660 -210 {lab=bt4}
N 3660 -210 3700 -210 {lab=bt4}
N 3700 -210 3740 -210 {lab=bt4}
N 3740 -210 3780 -210 {lab=bt4}
N 3780 -210 3820 -210 {lab=bt4}
N 3820 -210 3860 -210 {lab=bt4}
N 3860 -210 3900 -210 {lab=bt4}
N 3900 -210 3900 0 {lab=bt4}
C {atitherm_sc_trimbit.sym} 3800 0 0 0 {name=xtrim4}
C {devices/lab_pin.sym} 3800 -140 0 0 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 3800 160 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 3700 -100 0 0 {name=l87 lab=vbeh}
C {devices/lab_pin.sym} 3700 -80 0 0 {name=l88 lab=vbel}
C {devices/lab_pin.sym} 3700 -40 0 0 {name=l90 lab=trimb4}
C {devices/lab_pin.sym} 3700 -20 0 0 {name=l91 lab=trim4}
C {devices/lab_pin.sym} 3700 0 0 0 {name=l92 lab=p1}
C {devices/lab_pin.sym} 3700 20 0 0 {name=l93 lab=p1b}
C {devices/lab_pin.sym} 3700 40 0 0 {name=l94 lab=p2d}
C {devices/lab_pin.sym} 3700 60 0 0 {name=l95 lab=p2db}
C {devices/lab_pin.sym} 3700 80 0 0 {name=l96 lab=p2v}
C {devices/lab_pin.sym} 3700 100 0 0 {name=l97 lab=p2vb}
C {devices/lab_pin.sym} 3900 -120 2 0 {name=l98 lab=bt4}
T {sixteen units in the opposite sense, selected while trim4 is low} 3300 200 0 0 0.2 0.2 {}

N 100 -300 500 -300 {lab=inn}
N 500 -300 580 -300 {lab=inn}
N 580 -300 660 -300 {lab=inn}
N 660 -300 740 -300 {lab=inn}
N 740 -300 820 -300 {lab=inn}
N 820 -300 1800 -300 {lab=inn}
N 1800 -300 2160 -300 {lab=inn}
N 2160 -300 2200 -300 {lab=inn}
N 2200 -300 2480 -300 {lab=inn}
N 2480 -300 2520 -300 {lab=inn}
N 2520 -300 2560 -300 {lab=inn}
N 2560 -300 2600 -300 {lab=inn}
N 2600 -300 2720 -300 {lab=inn}
N 2720 -300 2760 -300 {lab=inn}
N 2760 -300 2800 -300 {lab=inn}
N 2800 -300 2840 -300 {lab=inn}
N 2840 -300 2880 -300 {lab=inn}
N 2880 -300 2920 -300 {lab=inn}
N 2920 -300 2960 -300 {lab=inn}
N 2960 -300 3000 -300 {lab=inn}
N 3000 -300 3300 -300 {lab=inn}
N 3300 -300 3340 -300 {lab=inn}
N 3340 -300 3380 -300 {lab=inn}
N 3380 -300 3420 -300 {lab=inn}
N 3420 -300 3460 -300 {lab=inn}
N 3460 -300 3500 -300 {lab=inn}
N 3500 -300 3540 -300 {lab=inn}
N 3540 -300 3580 -300 {lab=inn}
N 3580 -300 3620 -300 {lab=inn}
N 3620 -300 3660 -300 {lab=inn}
N 3660 -300 3700 -300 {lab=inn}
N 3700 -300 3740 -300 {lab=inn}
N 3740 -300 3780 -300 {lab=inn}
N 3780 -300 3820 -300 {lab=inn}
N 3820 -300 3860 -300 {lab=inn}
N 3860 -300 3900 -300 {lab=inn}
N 3900 -300 4200 -300 {lab=inn}

T {integrator} 4180 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -240 0 0 {name=CINT model=cap_mim_m3_1 W=19.85 L=14.85 MF=1 spiceprefix=X}
T {cint 600 fF with the 0.15 um edge growth} 4090 -190 0 0 0.2 0.2 {}
N 4200 -300 4200 -270 {lab=inn}
N 4200 -210 4300 -210 {lab=nint}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4280 -240 0 0 {name=MN3 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 -240 0 0 {name=MP3 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4200 -300 4300 -300 {lab=inn}
N 4300 -300 4300 -270 {lab=inn}
N 4300 -270 4400 -270 {lab=inn}
N 4300 -210 4400 -210 {lab=nint}
C {devices/lab_pin.sym} 4260 -240 0 0 {name=l99 lab=rst}
C {devices/lab_pin.sym} 4300 -240 2 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 4360 -240 0 0 {name=l101 lab=rstb}
C {devices/lab_pin.sym} 4400 -240 2 0 {name=l102 lab=vdda}
T {reset} 4300 -330 0 0 0.2 0.2 {}
N 4400 -210 4500 -210 {lab=nint}
C {devices/lab_pin.sym} 4450 -210 3 0 {name=l159 lab=nint}
N 4500 -210 4500 -150 {lab=nint}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 -120 0 0 {name=MN2 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4580 -120 0 0 {name=MP2 L=0.35 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.68 ps=3.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4500 -150 4600 -150 {lab=nint}
N 4500 -90 4600 -90 {lab=out}
C {devices/lab_pin.sym} 4460 -120 0 0 {name=l103 lab=pout}
C {devices/lab_pin.sym} 4500 -120 2 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 4560 -120 0 0 {name=l105 lab=poutb}
C {devices/lab_pin.sym} 4600 -120 2 0 {name=l106 lab=vdda}
T {output switch, open only in phase 1; lvt to pass 0.9 V at 1.71 V} 4460 -40 0 0 0.2 0.2 {}
T {small, because its channel charge lands on nint, which floats once it opens} 4460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 60 0 0 {name=MN2d L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4580 60 0 0 {name=MP2d L=0.35 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4500 30 2 0 {name=l160 lab=nint}
C {devices/lab_pin.sym} 4500 90 2 0 {name=l161 lab=nint}
C {devices/lab_pin.sym} 4600 30 2 0 {name=l162 lab=nint}
C {devices/lab_pin.sym} 4600 90 2 0 {name=l163 lab=nint}
C {devices/lab_pin.sym} 4460 60 0 0 {name=l164 lab=poutb}
C {devices/lab_pin.sym} 4500 60 2 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 4560 60 0 0 {name=l166 lab=pout}
C {devices/lab_pin.sym} 4600 60 2 0 {name=l167 lab=vdda}
T {half-size dummies driven by the opposite phase take back the charge that the switch leaves on nint} 4460 120 0 0 0.2 0.2 {}
N 4300 -300 4700 -300 {lab=inn}
N 4700 -300 4700 -270 {lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 -240 0 0 {name=MN1 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 -240 0 0 {name=MP1 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4700 -270 4800 -270 {lab=inn}
N 4700 -210 4800 -210 {lab=out}
C {devices/lab_pin.sym} 4660 -240 0 0 {name=l107 lab=p1e}
C {devices/lab_pin.sym} 4700 -240 2 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 4760 -240 0 0 {name=l109 lab=p1eb}
C {devices/lab_pin.sym} 4800 -240 2 0 {name=l110 lab=vdda}
T {offset sampling, unity feedback in phase 1; equal nfet and pfet channel area, so the charge it leaves on inn moves little with temperature} 4680 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 -480 0 0 {name=MN1d L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 -480 0 0 {name=MP1d L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4700 -510 2 0 {name=l168 lab=inn}
C {devices/lab_pin.sym} 4700 -450 2 0 {name=l169 lab=inn}
C {devices/lab_pin.sym} 4800 -510 2 0 {name=l170 lab=inn}
C {devices/lab_pin.sym} 4800 -450 2 0 {name=l171 lab=inn}
C {devices/lab_pin.sym} 4660 -480 0 0 {name=l172 lab=p1eb}
C {devices/lab_pin.sym} 4700 -480 2 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 4760 -480 0 0 {name=l174 lab=p1e}
C {devices/lab_pin.sym} 4800 -480 2 0 {name=l175 lab=vdda}
T {half-size dummies on inn, driven by the opposite phase} 4660 -540 0 0 0.2 0.2 {}
N 4800 -300 4800 -270 {lab=inn}
N 4700 -300 4800 -300 {lab=inn}
N 4800 -300 4980 -300 {lab=inn}
N 4800 -210 4800 -90 {lab=out}
N 4600 -90 4800 -90 {lab=out}
N 4800 -90 4980 -90 {lab=out}

T {trim complements} 60 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 320 0 0 {name=MP8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 420 0 0 {name=MN10 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 350 100 370 {lab=trimb0}
N 100 370 100 390 {lab=trimb0}
N 60 320 60 420 {lab=trim0}
C {devices/lab_pin.sym} 60 370 0 0 {name=l111 lab=trim0}
C {devices/lab_pin.sym} 100 370 2 0 {name=l112 lab=trimb0}
C {devices/lab_pin.sym} 100 290 0 0 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 100 320 2 0 {name=l114 lab=vdda}
C {devices/lab_pin.sym} 100 450 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 100 420 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 320 0 0 {name=MP9 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 420 0 0 {name=MN11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 350 300 370 {lab=trimb1}
N 300 370 300 390 {lab=trimb1}
N 260 320 260 420 {lab=trim1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l117 lab=trim1}
C {devices/lab_pin.sym} 300 370 2 0 {name=l118 lab=trimb1}
C {devices/lab_pin.sym} 300 290 0 0 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 300 320 2 0 {name=l120 lab=vdda}
C {devices/lab_pin.sym} 300 450 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 300 420 2 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=MP10 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 420 0 0 {name=MN12 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 350 500 370 {lab=trimb2}
N 500 370 500 390 {lab=trimb2}
N 460 320 460 420 {lab=trim2}
C {devices/lab_pin.sym} 460 370 0 0 {name=l123 lab=trim2}
C {devices/lab_pin.sym} 500 370 2 0 {name=l124 lab=trimb2}
C {devices/lab_pin.sym} 500 290 0 0 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 500 320 2 0 {name=l126 lab=vdda}
C {devices/lab_pin.sym} 500 450 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 500 420 2 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 320 0 0 {name=MP11 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 420 0 0 {name=MN13 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 700 350 700 370 {lab=trimb3}
N 700 370 700 390 {lab=trimb3}
N 660 320 660 420 {lab=trim3}
C {devices/lab_pin.sym} 660 370 0 0 {name=l129 lab=trim3}
C {devices/lab_pin.sym} 700 370 2 0 {name=l130 lab=trimb3}
C {devices/lab_pin.sym} 700 290 0 0 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 700 320 2 0 {name=l132 lab=vdda}
C {devices/lab_pin.sym} 700 450 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 700 420 2 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 320 0 0 {name=MP12 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 420 0 0 {name=MN14 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 350 900 370 {lab=trimb4}
N 900 370 900 390 {lab=trimb4}
N 860 320 860 420 {lab=trim4}
C {devices/lab_pin.sym} 860 370 0 0 {name=l135 lab=trim4}
C {devices/lab_pin.sym} 900 370 2 0 {name=l136 lab=trimb4}
C {devices/lab_pin.sym} 900 290 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 900 320 2 0 {name=l138 lab=vdda}
C {devices/lab_pin.sym} 900 450 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 900 420 2 0 {name=l140 lab=vss}


T {mode select, static through a conversion} 60 520 0 0 0.3 0.3 {}
T {wide, because each lies in series with a bottom-plate switch} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 640 0 0 {name=MN18 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MP16 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 610 220 610 {lab=hr}
N 120 670 220 670 {lab=vbeh}
C {devices/lab_pin.sym} 80 640 0 0 {name=l191 lab=ratiob}
C {devices/lab_pin.sym} 120 640 2 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 180 640 0 0 {name=l193 lab=ratio}
C {devices/lab_pin.sym} 220 640 2 0 {name=l194 lab=vdda}
C {devices/lab_pin.sym} 120 670 0 0 {name=l195 lab=vbeh}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 640 0 0 {name=MN19 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MP17 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 220 610 320 610 {lab=hr}
N 320 610 420 610 {lab=hr}
N 320 670 420 670 {lab=vbel}
C {devices/lab_pin.sym} 280 640 0 0 {name=l196 lab=ratio}
C {devices/lab_pin.sym} 320 640 2 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 380 640 0 0 {name=l198 lab=ratiob}
C {devices/lab_pin.sym} 420 640 2 0 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 320 670 0 0 {name=l200 lab=vbel}
C {devices/lab_pin.sym} 420 610 2 0 {name=l201 lab=hr}
T {hr: vbeh in classic, vbel in ratio} 100 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 640 0 0 {name=MN20 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=MP18 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 640 0 0 {name=MN21 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 610 660 610 {lab=rac}
N 660 610 760 610 {lab=rac}
N 560 670 660 670 {lab=vbeh}
C {devices/lab_pin.sym} 520 640 0 0 {name=l202 lab=ratiob}
C {devices/lab_pin.sym} 560 640 2 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 620 640 0 0 {name=l204 lab=ratio}
C {devices/lab_pin.sym} 660 640 2 0 {name=l205 lab=vdda}
C {devices/lab_pin.sym} 560 670 0 0 {name=l206 lab=vbeh}
C {devices/lab_pin.sym} 720 640 0 0 {name=l207 lab=ratio}
C {devices/lab_pin.sym} 760 640 2 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 760 670 2 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 760 610 2 0 {name=l210 lab=rac}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 640 0 0 {name=MN22 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=MP19 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MN23 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 610 1000 610 {lab=rbc}
N 1000 610 1100 610 {lab=rbc}
N 900 670 1000 670 {lab=vbel}
C {devices/lab_pin.sym} 860 640 0 0 {name=l211 lab=ratiob}
C {devices/lab_pin.sym} 900 640 2 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 960 640 0 0 {name=l213 lab=ratio}
C {devices/lab_pin.sym} 1000 640 2 0 {name=l214 lab=vdda}
C {devices/lab_pin.sym} 900 670 0 0 {name=l215 lab=vbel}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l216 lab=ratio}
C {devices/lab_pin.sym} 1100 640 2 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1100 670 2 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1100 610 2 0 {name=l219 lab=rbc}
T {rac and rbc: vbeh and vbel in classic; in ratio they park on vss, as an unused trim bit does} 540 700 0 0 0.2 0.2 {}
