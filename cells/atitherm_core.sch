v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPr and MCr set vpm. The 2 uA through them is sunk by atitherm_bias.} -240 -330 0 0 0.25 0.25 {}
T {mirror units pfet_01v8 W/L = 11/20 um,
220 um2 each for the 1 % ratio at 3 sigma.
MPh1 to MPh8 feed QH, MPl feeds QL.} 560 -330 0 0 0.25 0.25 {}
T {cascodes pfet_01v8_lvt W/L = 4/2 um,
lvt for headroom at ss_cold} 300 260 0 0 0.25 0.25 {}
T {QH sits in the centre of a 3 x 3 common-centroid array,
QL1 to QL8 around it. QH runs at 16 uA and the ring
shares 2 uA, a density ratio of 64.} 200 615 0 0 0.25 0.25 {}
T {clamps hold both diode nodes at vss in power-down,
so that every node has a defined state and wake
always starts from the same point} 1760 330 0 0 0.25 0.25 {}
T {Cout on each diode node,
32 x 32 um MIM of about 2 pF,
sets noise and settling} 1150 615 0 0 0.25 0.25 {}
N -240 -200 20 -200 {lab=vdda}
N 20 -200 180 -200 {lab=vdda}
N 180 -200 340 -200 {lab=vdda}
N 340 -200 500 -200 {lab=vdda}
N 500 -200 660 -200 {lab=vdda}
N 660 -200 820 -200 {lab=vdda}
N 820 -200 980 -200 {lab=vdda}
N 980 -200 1140 -200 {lab=vdda}
N 1140 -200 1300 -200 {lab=vdda}
N 1300 -200 1460 -200 {lab=vdda}
N 20 -130 20 -200 {lab=vdda}
N 180 -130 180 -200 {lab=vdda}
N 340 -130 340 -200 {lab=vdda}
N 500 -130 500 -200 {lab=vdda}
N 660 -130 660 -200 {lab=vdda}
N 820 -130 820 -200 {lab=vdda}
N 980 -130 980 -200 {lab=vdda}
N 1140 -130 1140 -200 {lab=vdda}
N 1300 -130 1300 -200 {lab=vdda}
N 1460 -130 1460 -200 {lab=vdda}
N 20 -100 60 -100 {lab=vdda}
N 180 -100 220 -100 {lab=vdda}
N 340 -100 380 -100 {lab=vdda}
N 500 -100 540 -100 {lab=vdda}
N 660 -100 700 -100 {lab=vdda}
N 820 -100 860 -100 {lab=vdda}
N 980 -100 1020 -100 {lab=vdda}
N 1140 -100 1180 -100 {lab=vdda}
N 1300 -100 1340 -100 {lab=vdda}
N 1460 -100 1500 -100 {lab=vdda}
N -20 -100 -20 -40 {lab=vpm}
N 140 -100 140 -40 {lab=vpm}
N 300 -100 300 -40 {lab=vpm}
N 460 -100 460 -40 {lab=vpm}
N 620 -100 620 -40 {lab=vpm}
N 780 -100 780 -40 {lab=vpm}
N 940 -100 940 -40 {lab=vpm}
N 1100 -100 1100 -40 {lab=vpm}
N 1260 -100 1260 -40 {lab=vpm}
N 1420 -100 1420 -40 {lab=vpm}
N -240 -40 -120 -40 {lab=vpm}
N -120 -40 -20 -40 {lab=vpm}
N -20 -40 140 -40 {lab=vpm}
N 140 -40 300 -40 {lab=vpm}
N 300 -40 460 -40 {lab=vpm}
N 460 -40 620 -40 {lab=vpm}
N 620 -40 780 -40 {lab=vpm}
N 780 -40 940 -40 {lab=vpm}
N 940 -40 1100 -40 {lab=vpm}
N 1100 -40 1260 -40 {lab=vpm}
N 1260 -40 1420 -40 {lab=vpm}
N -120 -40 -120 280 {lab=vpm}
N -120 280 20 280 {lab=vpm}
N 20 90 20 280 {lab=vpm}
N 20 -70 20 0 {lab=nr}
N 20 0 20 30 {lab=nr}
N 180 -70 180 0 {lab=nh1}
N 180 0 180 30 {lab=nh1}
N 340 -70 340 0 {lab=nh2}
N 340 0 340 30 {lab=nh2}
N 500 -70 500 0 {lab=nh3}
N 500 0 500 30 {lab=nh3}
N 660 -70 660 0 {lab=nh4}
N 660 0 660 30 {lab=nh4}
N 820 -70 820 0 {lab=nh5}
N 820 0 820 30 {lab=nh5}
N 980 -70 980 0 {lab=nh6}
N 980 0 980 30 {lab=nh6}
N 1140 -70 1140 0 {lab=nh7}
N 1140 0 1140 30 {lab=nh7}
N 1300 -70 1300 0 {lab=nh8}
N 1300 0 1300 30 {lab=nh8}
N 1460 -70 1460 0 {lab=nl}
N 1460 0 1460 30 {lab=nl}
N 20 60 60 60 {lab=vdda}
N 180 60 220 60 {lab=vdda}
N 340 60 380 60 {lab=vdda}
N 500 60 540 60 {lab=vdda}
N 660 60 700 60 {lab=vdda}
N 820 60 860 60 {lab=vdda}
N 980 60 1020 60 {lab=vdda}
N 1140 60 1180 60 {lab=vdda}
N 1300 60 1340 60 {lab=vdda}
N 1460 60 1500 60 {lab=vdda}
N -20 60 -20 120 {lab=vcasp}
N 140 60 140 120 {lab=vcasp}
N 300 60 300 120 {lab=vcasp}
N 460 60 460 120 {lab=vcasp}
N 620 60 620 120 {lab=vcasp}
N 780 60 780 120 {lab=vcasp}
N 940 60 940 120 {lab=vcasp}
N 1100 60 1100 120 {lab=vcasp}
N 1260 60 1260 120 {lab=vcasp}
N 1420 60 1420 120 {lab=vcasp}
N -240 120 -20 120 {lab=vcasp}
N -20 120 140 120 {lab=vcasp}
N 140 120 300 120 {lab=vcasp}
N 300 120 460 120 {lab=vcasp}
N 460 120 620 120 {lab=vcasp}
N 620 120 780 120 {lab=vcasp}
N 780 120 940 120 {lab=vcasp}
N 940 120 1100 120 {lab=vcasp}
N 1100 120 1260 120 {lab=vcasp}
N 1260 120 1420 120 {lab=vcasp}
N 180 90 180 220 {lab=vbeh}
N 340 90 340 220 {lab=vbeh}
N 500 90 500 220 {lab=vbeh}
N 660 90 660 220 {lab=vbeh}
N 820 90 820 220 {lab=vbeh}
N 980 90 980 220 {lab=vbeh}
N 1140 90 1140 220 {lab=vbeh}
N 1300 90 1300 220 {lab=vbeh}
N 180 220 340 220 {lab=vbeh}
N 340 220 500 220 {lab=vbeh}
N 500 220 660 220 {lab=vbeh}
N 660 220 820 220 {lab=vbeh}
N 820 220 980 220 {lab=vbeh}
N 980 220 1140 220 {lab=vbeh}
N 1140 220 1300 220 {lab=vbeh}
N 1300 220 1640 220 {lab=vbeh}
N 1460 90 1460 160 {lab=vbel}
N 1460 160 1640 160 {lab=vbel}
N 0 430 0 380 {lab=vbeh}
N 0 380 160 380 {lab=vbeh}
N 160 380 160 430 {lab=vbeh}
N 360 430 360 400 {lab=vbel}
N 520 430 520 400 {lab=vbel}
N 680 430 680 400 {lab=vbel}
N 840 430 840 400 {lab=vbel}
N 1000 430 1000 400 {lab=vbel}
N 1160 430 1160 400 {lab=vbel}
N 1320 430 1320 400 {lab=vbel}
N 1480 430 1480 400 {lab=vbel}
N 360 400 520 400 {lab=vbel}
N 520 400 680 400 {lab=vbel}
N 680 400 840 400 {lab=vbel}
N 840 400 1000 400 {lab=vbel}
N 1000 400 1160 400 {lab=vbel}
N 1160 400 1320 400 {lab=vbel}
N 1320 400 1480 400 {lab=vbel}
N 1480 400 1620 400 {lab=vbel}
N 1620 430 1620 400 {lab=vbel}
N 0 490 0 600 {lab=vss}
N 120 460 120 600 {lab=vss}
N 160 490 160 600 {lab=vss}
N 320 460 320 600 {lab=vss}
N 360 490 360 600 {lab=vss}
N 480 460 480 600 {lab=vss}
N 520 490 520 600 {lab=vss}
N 640 460 640 600 {lab=vss}
N 680 490 680 600 {lab=vss}
N 800 460 800 600 {lab=vss}
N 840 490 840 600 {lab=vss}
N 960 460 960 600 {lab=vss}
N 1000 490 1000 600 {lab=vss}
N 1120 460 1120 600 {lab=vss}
N 1160 490 1160 600 {lab=vss}
N 1280 460 1280 600 {lab=vss}
N 1320 490 1320 600 {lab=vss}
N 1440 460 1440 600 {lab=vss}
N 1480 490 1480 600 {lab=vss}
N 1620 490 1620 600 {lab=vss}
N -240 600 0 600 {lab=vss}
N 0 600 120 600 {lab=vss}
N 120 600 160 600 {lab=vss}
N 160 600 320 600 {lab=vss}
N 320 600 360 600 {lab=vss}
N 360 600 480 600 {lab=vss}
N 480 600 520 600 {lab=vss}
N 520 600 640 600 {lab=vss}
N 640 600 680 600 {lab=vss}
N 680 600 800 600 {lab=vss}
N 800 600 840 600 {lab=vss}
N 840 600 960 600 {lab=vss}
N 960 600 1000 600 {lab=vss}
N 1000 600 1120 600 {lab=vss}
N 1120 600 1160 600 {lab=vss}
N 1160 600 1280 600 {lab=vss}
N 1280 600 1320 600 {lab=vss}
N 1320 600 1440 600 {lab=vss}
N 1440 600 1480 600 {lab=vss}
N 1480 600 1620 600 {lab=vss}
N -240 200 -160 200 {lab=enb}
N 1840 380 1840 430 {lab=vbeh}
N 2000 380 2000 430 {lab=vbel}
N 1760 460 1800 460 {lab=enb}
N 1920 460 1960 460 {lab=enb}
N 1840 490 1840 600 {lab=vss}
N 2000 490 2000 600 {lab=vss}
N 1840 460 1880 460 {lab=vss}
N 1880 460 1880 600 {lab=vss}
N 2000 460 2040 460 {lab=vss}
N 2040 460 2040 600 {lab=vss}
N 1840 600 1880 600 {lab=vss}
N 2000 600 2040 600 {lab=vss}
C {devices/iopin.sym} -240 -200 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -240 600 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -240 -40 0 1 {name=p3 lab=vpm}
C {devices/iopin.sym} -240 120 0 1 {name=p4 lab=vcasp}
C {devices/iopin.sym} 1640 220 0 0 {name=p5 lab=vbeh}
C {devices/iopin.sym} 1640 160 0 0 {name=p6 lab=vbel}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPr L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="reference unit, same size as the mirror units"}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MPh1 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 320 -100 0 0 {name=MPh2 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=MPh3 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MPh4 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPh5 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=MPh6 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -100 0 0 {name=MPh7 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -100 0 0 {name=MPh8 L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -100 0 0 {name=MPl L=20 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=23.16 ps=23.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="mirror unit, 220 um2 for the 1 % ratio at 3 sigma"}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l6 lab=vdda}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l10 lab=vdda}
C {devices/lab_wire.sym} 20 0 0 0 {name=l11 lab=nr}
C {devices/lab_wire.sym} 180 0 0 0 {name=l12 lab=nh1}
C {devices/lab_wire.sym} 340 0 0 0 {name=l13 lab=nh2}
C {devices/lab_wire.sym} 500 0 0 0 {name=l14 lab=nh3}
C {devices/lab_wire.sym} 660 0 0 0 {name=l15 lab=nh4}
C {devices/lab_wire.sym} 820 0 0 0 {name=l16 lab=nh5}
C {devices/lab_wire.sym} 980 0 0 0 {name=l17 lab=nh6}
C {devices/lab_wire.sym} 1140 0 0 0 {name=l18 lab=nh7}
C {devices/lab_wire.sym} 1300 0 0 0 {name=l19 lab=nh8}
C {devices/lab_wire.sym} 1460 0 0 0 {name=l20 lab=nl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=MCr L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 60 0 0 {name=MCh1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 60 0 0 {name=MCh2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 60 0 0 {name=MCh3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 60 0 0 {name=MCh4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=MCh5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 60 0 0 {name=MCh6 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 60 0 0 {name=MCh7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 60 0 0 {name=MCh8 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 60 0 0 {name=MCl L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X comment="cascode, lvt for headroom at ss_cold"}
C {devices/lab_pin.sym} 60 60 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 220 60 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 380 60 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 540 60 0 1 {name=l24 lab=vdda}
C {devices/lab_pin.sym} 700 60 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 860 60 0 1 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l30 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 460 0 0 {name=CH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X comment="cout 2 pf, sets noise and settling"}
C {sky130_fd_pr/pnp_05v5.sym} 140 460 0 0 {name=QH model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="centre unit at 16 ua"}
C {devices/lab_pin.sym} 0 380 0 0 {name=l31 lab=vbeh}
C {sky130_fd_pr/pnp_05v5.sym} 340 460 0 0 {name=QL1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 500 460 0 0 {name=QL2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 660 460 0 0 {name=QL3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 820 460 0 0 {name=QL4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 980 460 0 0 {name=QL5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 1140 460 0 0 {name=QL6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 1300 460 0 0 {name=QL7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/pnp_05v5.sym} 1460 460 0 0 {name=QL8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X comment="ring unit, eight share 2 ua"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 460 0 0 {name=CL model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X comment="cout 2 pf, sets noise and settling"}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l32 lab=vbel}
C {devices/iopin.sym} -240 200 0 1 {name=p7 lab=enb}
C {devices/lab_pin.sym} -160 200 0 1 {name=l41 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1820 460 0 0 {name=MNclh L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="power-down clamp, long channel to keep its leakage off the diode node"}
C {sky130_fd_pr/nfet_01v8.sym} 1980 460 0 0 {name=MNcll L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="power-down clamp, long channel to keep its leakage off the diode node"}
C {devices/lab_pin.sym} 1840 380 0 1 {name=l33 lab=vbeh}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l34 lab=vbel}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l35 lab=enb}
C {devices/lab_pin.sym} 1920 460 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 1840 600 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2000 600 0 1 {name=l38 lab=vss}
