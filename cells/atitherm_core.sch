v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vpm}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcasp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbeh}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vbel}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=QH model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {centre unit at 16 ua} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbeh}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 240 0 0 0 {name=QL1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 280 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l4 lab=vbel}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 480 0 0 0 {name=QL2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 520 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=vbel}
C {devices/lab_pin.sym} 460 0 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 720 0 0 0 {name=QL3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 760 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l10 lab=vbel}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 960 0 0 0 {name=QL4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 1000 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=vbel}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 0 0 0 {name=QL5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 1240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=vbel}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1440 0 0 0 {name=QL6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 1480 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l19 lab=vbel}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1680 0 0 0 {name=QL7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 1720 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l22 lab=vbel}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 0 240 0 0 {name=QL8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {ring unit, eight share 2 ua} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=vbel}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 240 0 0 {name=MPh1 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 280 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 210 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 220 240 0 0 {name=l29 lab=vpm}
C {devices/lab_pin.sym} 260 270 0 0 {name=l30 lab=nh1}
C {devices/lab_pin.sym} 260 240 0 0 {name=l31 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 480 240 0 0 {name=MPh2 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 520 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 210 0 0 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 460 240 0 0 {name=l33 lab=vpm}
C {devices/lab_pin.sym} 500 270 0 0 {name=l34 lab=nh2}
C {devices/lab_pin.sym} 500 240 0 0 {name=l35 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=MPh3 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 760 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 210 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 700 240 0 0 {name=l37 lab=vpm}
C {devices/lab_pin.sym} 740 270 0 0 {name=l38 lab=nh3}
C {devices/lab_pin.sym} 740 240 0 0 {name=l39 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=MPh4 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 1000 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 210 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 940 240 0 0 {name=l41 lab=vpm}
C {devices/lab_pin.sym} 980 270 0 0 {name=l42 lab=nh4}
C {devices/lab_pin.sym} 980 240 0 0 {name=l43 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPh5 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l44 lab=vdda}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l45 lab=vpm}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l46 lab=nh5}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l47 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=MPh6 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 1480 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l48 lab=vdda}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l49 lab=vpm}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l50 lab=nh6}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l51 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MPh7 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 1720 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l52 lab=vdda}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l53 lab=vpm}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l54 lab=nh7}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l55 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPh8 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 40 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} -20 480 0 0 {name=l57 lab=vpm}
C {devices/lab_pin.sym} 20 510 0 0 {name=l58 lab=nh8}
C {devices/lab_pin.sym} 20 480 0 0 {name=l59 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=MPl L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 280 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 450 0 0 {name=l60 lab=vdda}
C {devices/lab_pin.sym} 220 480 0 0 {name=l61 lab=vpm}
C {devices/lab_pin.sym} 260 510 0 0 {name=l62 lab=nl}
C {devices/lab_pin.sym} 260 480 0 0 {name=l63 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=MPr L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit, 220 um2 for the 1 % ratio at 3 sigma} 520 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 450 0 0 {name=l64 lab=vdda}
C {devices/lab_pin.sym} 460 480 0 0 {name=l65 lab=vpm}
C {devices/lab_pin.sym} 500 510 0 0 {name=l66 lab=nr}
C {devices/lab_pin.sym} 500 480 0 0 {name=l67 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 480 0 0 {name=MCh1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 760 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 450 0 0 {name=l68 lab=nh1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l69 lab=vcasp}
C {devices/lab_pin.sym} 740 510 0 0 {name=l70 lab=vbeh}
C {devices/lab_pin.sym} 740 480 0 0 {name=l71 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=MCh2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 1000 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 450 0 0 {name=l72 lab=nh2}
C {devices/lab_pin.sym} 940 480 0 0 {name=l73 lab=vcasp}
C {devices/lab_pin.sym} 980 510 0 0 {name=l74 lab=vbeh}
C {devices/lab_pin.sym} 980 480 0 0 {name=l75 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=MCh3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 1240 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l76 lab=nh3}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l77 lab=vcasp}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l78 lab=vbeh}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l79 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 480 0 0 {name=MCh4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 1480 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l80 lab=nh4}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l81 lab=vcasp}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l82 lab=vbeh}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l83 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 480 0 0 {name=MCh5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 1720 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l84 lab=nh5}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l85 lab=vcasp}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l86 lab=vbeh}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l87 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MCh6 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 40 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l88 lab=nh6}
C {devices/lab_pin.sym} -20 720 0 0 {name=l89 lab=vcasp}
C {devices/lab_pin.sym} 20 750 0 0 {name=l90 lab=vbeh}
C {devices/lab_pin.sym} 20 720 0 0 {name=l91 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 720 0 0 {name=MCh7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 280 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 690 0 0 {name=l92 lab=nh7}
C {devices/lab_pin.sym} 220 720 0 0 {name=l93 lab=vcasp}
C {devices/lab_pin.sym} 260 750 0 0 {name=l94 lab=vbeh}
C {devices/lab_pin.sym} 260 720 0 0 {name=l95 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 720 0 0 {name=MCh8 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 520 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 690 0 0 {name=l96 lab=nh8}
C {devices/lab_pin.sym} 460 720 0 0 {name=l97 lab=vcasp}
C {devices/lab_pin.sym} 500 750 0 0 {name=l98 lab=vbeh}
C {devices/lab_pin.sym} 500 720 0 0 {name=l99 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 720 0 0 {name=MCl L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 760 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 690 0 0 {name=l100 lab=nl}
C {devices/lab_pin.sym} 700 720 0 0 {name=l101 lab=vcasp}
C {devices/lab_pin.sym} 740 750 0 0 {name=l102 lab=vbel}
C {devices/lab_pin.sym} 740 720 0 0 {name=l103 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 720 0 0 {name=MCr L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, lvt for headroom at ss_cold} 1000 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 690 0 0 {name=l104 lab=nr}
C {devices/lab_pin.sym} 940 720 0 0 {name=l105 lab=vcasp}
C {devices/lab_pin.sym} 980 750 0 0 {name=l106 lab=vpm}
C {devices/lab_pin.sym} 980 720 0 0 {name=l107 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 720 0 0 {name=CH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {cout 2 pf, sets noise and settling} 1240 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l108 lab=vbeh}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 720 0 0 {name=CL model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {cout 2 pf, sets noise and settling} 1480 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 690 0 0 {name=l110 lab=vbel}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l111 lab=vss}
C {devices/capa.sym} 1680 720 0 0 {name=Cw_vbeh m=1 value=10f}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l112 lab=vbeh}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l113 lab=vss}
C {devices/capa.sym} 0 960 0 0 {name=Cw_vbel m=1 value=10f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l114 lab=vbel}
C {devices/lab_pin.sym} 0 990 0 0 {name=l115 lab=vss}
C {devices/capa.sym} 240 960 0 0 {name=Cw_vpm m=1 value=8f}
C {devices/lab_pin.sym} 240 930 0 0 {name=l116 lab=vpm}
C {devices/lab_pin.sym} 240 990 0 0 {name=l117 lab=vss}
C {devices/capa.sym} 480 960 0 0 {name=Cw_vcasp m=1 value=8f}
C {devices/lab_pin.sym} 480 930 0 0 {name=l118 lab=vcasp}
C {devices/lab_pin.sym} 480 990 0 0 {name=l119 lab=vss}
C {devices/capa.sym} 720 960 0 0 {name=Cw_nh1 m=1 value=2f}
C {devices/lab_pin.sym} 720 930 0 0 {name=l120 lab=nh1}
C {devices/lab_pin.sym} 720 990 0 0 {name=l121 lab=vss}
C {devices/capa.sym} 960 960 0 0 {name=Cw_nh2 m=1 value=2f}
C {devices/lab_pin.sym} 960 930 0 0 {name=l122 lab=nh2}
C {devices/lab_pin.sym} 960 990 0 0 {name=l123 lab=vss}
C {devices/capa.sym} 1200 960 0 0 {name=Cw_nh3 m=1 value=2f}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l124 lab=nh3}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l125 lab=vss}
C {devices/capa.sym} 1440 960 0 0 {name=Cw_nh4 m=1 value=2f}
C {devices/lab_pin.sym} 1440 930 0 0 {name=l126 lab=nh4}
C {devices/lab_pin.sym} 1440 990 0 0 {name=l127 lab=vss}
C {devices/capa.sym} 1680 960 0 0 {name=Cw_nh5 m=1 value=2f}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l128 lab=nh5}
C {devices/lab_pin.sym} 1680 990 0 0 {name=l129 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_nh6 m=1 value=2f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l130 lab=nh6}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l131 lab=vss}
C {devices/capa.sym} 240 1200 0 0 {name=Cw_nh7 m=1 value=2f}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l132 lab=nh7}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l133 lab=vss}
C {devices/capa.sym} 480 1200 0 0 {name=Cw_nh8 m=1 value=2f}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l134 lab=nh8}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l135 lab=vss}
C {devices/capa.sym} 720 1200 0 0 {name=Cw_nl m=1 value=2f}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l136 lab=nl}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l137 lab=vss}
C {devices/capa.sym} 960 1200 0 0 {name=Cw_nr m=1 value=2f}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l138 lab=nr}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l139 lab=vss}
