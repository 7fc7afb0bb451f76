v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias legs} -40 -560 0 0 0.4 0.4 {}
T {folded cascode} 1560 -560 0 0 0.4 0.4 {}
T {iota diode, long for
matching to the sources} 40 -370 0 0 0.2 0.2 {}
T {source gates to vdda
when off} 160 -250 0 0 0.2 0.2 {}
T {2 uA into the tail
reference, two 2 um fingers} 330 -250 0 0 0.2 0.2 {}
T {tail reference diode, two units of
MN5's 1 um width: the kit's models
bin by finger width and shift their
corners with the whole device} -80 330 0 0 0.2 0.2 {}
T {tail gates to
vss when off} 440 350 0 0 0.2 0.2 {}
T {1 uA into the vcn diode} 640 -250 0 0 0.2 0.2 {}
T {narrow and long, vgs above
the cascode by one vdsat} 520 380 0 0 0.2 0.2 {}
T {cascode gates to
vss when off} 740 350 0 0 0.2 0.2 {}
T {holds vcn against the
cascode gate swing} 870 380 0 0 0.2 0.2 {}
T {narrow and long, vsg above
the cascode by one vdsat} 940 -380 0 0 0.2 0.2 {}
T {cascode gates to
vdda when off} 1160 -380 0 0 0.2 0.2 {}
T {holds vcp against the
cascode gate swing} 1250 -180 0 0 0.2 0.2 {}
T {1 uA sink for the vcp diode} 1040 350 0 0 0.2 0.2 {}
T {8 uA, eight 2 um fingers
in the iota diode's model bin} 1550 -360 0 0 0.2 0.2 {}
T {8 uA, eight 2 um fingers
in the iota diode's model bin} 1950 -360 0 0 0.2 0.2 {}
T {lvt cascodes, gate from 0.66 V
(ss_cold) to 1.05 V (ff_hot)} 1950 -50 0 0 0.2 0.2 {}
T {lvt and wide for tail
headroom at ss_cold} 1680 -150 0 0 0.2 0.2 {}
T {10 uA tail, ten 1 um
fingers like the reference} 1740 120 0 0 0.2 0.2 {}
T {mirror cascodes} 2000 195 0 0 0.2 0.2 {}
T {wide-swing mirror, long
for output resistance} 1950 420 0 0 0.2 0.2 {}
T {7 k, a zero near 40 MHz with CL,
for margin in the gap before phase 2} 2270 80 0 0 0.2 0.2 {}
T {sets the unity-gain frequency in
the non-overlap gap, where the
bottom plates float} 2270 180 0 0 0.2 0.2 {}
N -300 -400 2600 -400 {lab=vdda}
N -300 500 2600 500 {lab=vss}
N -300 -160 20 -160 {lab=iota}
N 20 -330 20 -400 {lab=vdda}
N -20 -300 -40 -300 {lab=iota}
N -40 -300 -40 -220 {lab=iota}
N -40 -220 20 -220 {lab=iota}
N 20 -270 20 -220 {lab=iota}
N 20 -220 20 -160 {lab=iota}
N 20 -220 140 -220 {lab=iota}
N 140 -270 140 -220 {lab=iota}
N 140 -330 140 -400 {lab=vdda}
N 300 -330 300 -400 {lab=vdda}
N 300 -270 300 200 {lab=vbn}
N 300 200 300 270 {lab=vbn}
N 260 300 240 300 {lab=vbn}
N 240 300 240 200 {lab=vbn}
N 240 200 300 200 {lab=vbn}
N 300 200 420 200 {lab=vbn}
N 420 200 480 200 {lab=vbn}
N 480 200 540 200 {lab=vbn}
N 420 200 420 270 {lab=vbn}
N 300 330 300 500 {lab=vss}
N 180 270 180 200 {lab=vbn}
N 180 200 240 200 {lab=vbn}
N 180 330 180 500 {lab=vss}
N 140 300 120 300 {lab=vbn}
N 120 300 120 200 {lab=vbn}
N 120 200 180 200 {lab=vbn}
N 420 330 420 500 {lab=vss}
N 620 -330 620 -400 {lab=vdda}
N 620 -270 620 200 {lab=vcn}
N 620 200 620 270 {lab=vcn}
N 580 300 560 300 {lab=vcn}
N 560 300 560 200 {lab=vcn}
N 560 200 620 200 {lab=vcn}
N 620 200 740 200 {lab=vcn}
N 740 200 850 200 {lab=vcn}
N 850 200 910 200 {lab=vcn}
N 910 200 950 200 {lab=vcn}
N 740 200 740 270 {lab=vcn}
N 850 200 850 270 {lab=vcn}
N 620 330 620 500 {lab=vss}
N 740 330 740 500 {lab=vss}
N 850 330 850 500 {lab=vss}
N 1020 -330 1020 -400 {lab=vdda}
N 980 -300 960 -300 {lab=vcp}
N 960 -300 960 -220 {lab=vcp}
N 960 -220 1020 -220 {lab=vcp}
N 1020 -270 1020 -220 {lab=vcp}
N 1020 -220 1020 -120 {lab=vcp}
N 1020 -120 1020 270 {lab=vcp}
N 1020 330 1020 500 {lab=vss}
N 1140 -330 1140 -400 {lab=vdda}
N 1140 -270 1140 -120 {lab=vcp}
N 1020 -120 1140 -120 {lab=vcp}
N 1140 -120 1220 -120 {lab=vcp}
N 1220 -120 1300 -120 {lab=vcp}
N 1300 -120 1360 -120 {lab=vcp}
N 1220 -170 1220 -120 {lab=vcp}
N 1220 -230 1220 -400 {lab=vdda}
N 1520 -330 1520 -400 {lab=vdda}
N 1520 -270 1520 -200 {lab=f1}
N 1520 -200 1520 -130 {lab=f1}
N 1520 -200 1640 -200 {lab=f1}
N 1640 -200 1640 -70 {lab=f1}
N 1920 -330 1920 -400 {lab=vdda}
N 1920 -270 1920 -200 {lab=f2}
N 1920 -200 1920 -130 {lab=f2}
N 1800 -200 1920 -200 {lab=f2}
N 1800 -200 1800 -70 {lab=f2}
N 1640 -10 1640 20 {lab=tail}
N 1800 -10 1800 20 {lab=tail}
N 1640 20 1720 20 {lab=tail}
N 1720 20 1800 20 {lab=tail}
N 1720 20 1720 60 {lab=tail}
N 1720 120 1720 500 {lab=vss}
N 1520 -70 1520 100 {lab=m1}
N 1520 100 1520 170 {lab=m1}
N 1520 100 1580 100 {lab=m1}
N 1580 100 1580 380 {lab=m1}
N 1560 380 1580 380 {lab=m1}
N 1580 380 1880 380 {lab=m1}
N 1520 230 1520 290 {lab=s1}
N 1520 290 1520 350 {lab=s1}
N 1520 410 1520 500 {lab=vss}
N 1920 -70 1920 50 {lab=out}
N 1920 50 1920 170 {lab=out}
N 1920 50 2100 50 {lab=out}
N 2100 50 2500 50 {lab=out}
N 2500 50 2600 50 {lab=out}
N 2100 50 2100 80 {lab=out}
N 2100 140 2100 170 {lab=outz}
N 2100 230 2100 500 {lab=vss}
N 1920 230 1920 290 {lab=s2}
N 1920 290 1920 350 {lab=s2}
N 1920 410 1920 500 {lab=vss}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -300 -160 0 1 {name=p5 lab=iota}
C {devices/ipin.sym} -300 40 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=inn}
C {devices/opin.sym} 2600 50 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -300 0 0 {name=MP0 L=4 W=2 body=vdda nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -300 0 0 {name=MP8 L=0.15 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l1 lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -300 0 0 {name=MP3 L=4 W=4 body=vdda nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l3 lab=iota}
C {sky130_fd_pr/nfet3_01v8.sym} 280 300 0 0 {name=MN3A L=2 W=1 body=vss nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 160 300 0 0 {name=MN3B L=2 W=1 body=vss nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 300 0 0 {name=MN10 L=0.15 W=0.5 body=vss nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 540 200 0 1 {name=l6 lab=vbn}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -300 0 0 {name=MP4 L=4 W=2 body=vdda nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l7 lab=iota}
C {sky130_fd_pr/nfet3_01v8.sym} 600 300 0 0 {name=MN4 L=4 W=0.5 body=vss nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 720 300 0 0 {name=MN11 L=0.15 W=0.5 body=vss nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 0 {name=l8 lab=enb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 300 0 0 {name=CBN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 200 0 1 {name=l10 lab=vcn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -300 0 0 {name=MP5 L=4 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 300 0 0 {name=MN5 L=2 W=1 body=vss nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l11 lab=vbn}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -300 0 0 {name=MP9 L=0.15 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l12 lab=en}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -200 2 0 {name=CBP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l14 lab=vcp}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -300 0 0 {name=MP1 L=4 W=16 body=vdda nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l15 lab=iota}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -300 0 0 {name=MP2 L=4 W=16 body=vdda nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l16 lab=iota}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1620 -40 0 0 {name=MN1 L=1 W=10 body=vss nf=1 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1600 -40 0 0 {name=l19 lab=inp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1820 -40 0 1 {name=MN2 L=1 W=10 body=vss nf=1 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -40 0 1 {name=l20 lab=inn}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 90 0 0 {name=MN0 L=2 W=10 body=vss nf=10 mult=1 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 90 0 0 {name=l21 lab=vbn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 -100 0 0 {name=MP6 L=1 W=8 body=vdda nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l23 lab=vcp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 -100 0 0 {name=MP7 L=1 W=8 body=vdda nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l24 lab=vcp}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 200 0 0 {name=MN6 L=1 W=4 body=vss nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l25 lab=vcn}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 200 0 0 {name=MN7 L=1 W=4 body=vss nf=1 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l26 lab=vcn}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 380 0 1 {name=MN8 L=2 W=2 body=vss nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 380 0 0 {name=MN9 L=2 W=2 body=vss nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 110 0 0 {name=RZ L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CL model=cap_mim_m3_1 W=20 L=15 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1600 -200 0 0 {name=l30 lab=f1}
C {devices/lab_wire.sym} 1860 -200 0 0 {name=l31 lab=f2}
C {devices/lab_wire.sym} 1750 20 0 0 {name=l32 lab=tail}
C {devices/lab_wire.sym} 1520 40 0 0 {name=l33 lab=m1}
C {devices/lab_wire.sym} 1520 320 0 0 {name=l34 lab=s1}
C {devices/lab_wire.sym} 1920 320 0 0 {name=l35 lab=s2}
C {devices/lab_wire.sym} 2100 160 0 0 {name=l37 lab=outz}
