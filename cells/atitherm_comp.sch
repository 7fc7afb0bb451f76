v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} 320 -440 0 0 0.4 0.4 {}
T {buffers} 1160 -440 0 0 0.4 0.4 {}
T {sr latch} 1800 -440 0 0 0.4 0.4 {}
T {precharge} 60 -280 0 0 0.2 0.2 {}
T {precharge} 700 -280 0 0 0.2 0.2 {}
T {latch} 390 -280 0 0 0.2 0.2 {}
T {precharge} -60 -10 0 0 0.2 0.2 {}
T {precharge} 840 -10 0 0 0.2 0.2 {}
T {input pair, small
for low kickback} 340 110 0 0 0.2 0.2 {}
T {clocked tail, weak so that the
decision spreads over a few ns} 430 340 0 0 0.2 0.2 {}
T {soaks the strobe kick on vcm, which
has no other capacitance here} 660 250 0 0 0.2 0.2 {}
T {keep the sr load off outn and outp,
so both latch nodes see equal loads
whatever the stored bit} 1100 80 0 0 0.2 0.2 {}
T {two nor gates} 1820 -280 0 0 0.2 0.2 {}
N -200 -300 2400 -300 {lab=vdda}
N -200 400 2400 400 {lab=vss}
N 120 -230 120 -300 {lab=vdda}
N 280 -230 280 -300 {lab=vdda}
N 540 -230 540 -300 {lab=vdda}
N 700 -230 700 -300 {lab=vdda}
N 20 25 20 -300 {lab=vdda}
N 820 25 820 -300 {lab=vdda}
N 320 -200 320 -60 {lab=outp}
N 320 -60 320 20 {lab=outp}
N 320 -60 540 -60 {lab=outp}
N 500 -200 500 -100 {lab=outn}
N 500 -100 500 20 {lab=outn}
N 280 -100 500 -100 {lab=outn}
N 280 -170 280 -130 {lab=outn}
N 280 -130 280 -100 {lab=outn}
N 280 -100 280 -10 {lab=outn}
N 540 -170 540 -130 {lab=outp}
N 540 -130 540 -60 {lab=outp}
N 540 -60 540 -10 {lab=outp}
N 120 -170 120 -130 {lab=outn}
N 120 -130 280 -130 {lab=outn}
N 700 -170 700 -130 {lab=outp}
N 540 -130 700 -130 {lab=outp}
N 280 50 280 85 {lab=xp}
N 280 85 280 120 {lab=xp}
N 20 85 280 85 {lab=xp}
N 540 50 540 85 {lab=xn}
N 540 85 540 120 {lab=xn}
N 540 85 820 85 {lab=xn}
N 580 150 620 150 {lab=inn}
N 620 150 660 150 {lab=inn}
N 620 150 620 270 {lab=inn}
N 620 330 620 400 {lab=vss}
N 280 180 280 210 {lab=ct}
N 540 180 540 210 {lab=ct}
N 280 210 410 210 {lab=ct}
N 410 210 540 210 {lab=ct}
N 410 210 410 250 {lab=ct}
N 410 310 410 400 {lab=vss}
N 1120 -180 1120 -300 {lab=vdda}
N 1080 -150 1060 -150 {lab=outn}
N 1060 -150 1060 -100 {lab=outn}
N 1060 -100 1060 -50 {lab=outn}
N 1060 -50 1080 -50 {lab=outn}
N 1020 -100 1060 -100 {lab=outn}
N 1120 -120 1120 -100 {lab=setp}
N 1120 -100 1120 -80 {lab=setp}
N 1120 -100 1200 -100 {lab=setp}
N 1120 -20 1120 400 {lab=vss}
N 1420 -180 1420 -300 {lab=vdda}
N 1380 -150 1360 -150 {lab=outp}
N 1360 -150 1360 -100 {lab=outp}
N 1360 -100 1360 -50 {lab=outp}
N 1360 -50 1380 -50 {lab=outp}
N 1320 -100 1360 -100 {lab=outp}
N 1420 -120 1420 -100 {lab=resetp}
N 1420 -100 1420 -80 {lab=resetp}
N 1420 -100 1560 -100 {lab=resetp}
N 1420 -20 1420 400 {lab=vss}
N 1620 -250 1620 -300 {lab=vdda}
N 1620 -190 1620 -150 {lab=nq}
N 1620 -90 1620 -60 {lab=bit}
N 1620 -60 1620 -30 {lab=bit}
N 1620 -30 1620 -10 {lab=bit}
N 1620 -30 1760 -30 {lab=bit}
N 1760 -30 1760 -10 {lab=bit}
N 1620 -60 1940 -60 {lab=bit}
N 1620 50 1620 400 {lab=vss}
N 1760 50 1760 400 {lab=vss}
N 1580 -220 1560 -220 {lab=resetp}
N 1560 -220 1560 -100 {lab=resetp}
N 1560 -100 1560 20 {lab=resetp}
N 1560 20 1580 20 {lab=resetp}
N 2080 -250 2080 -300 {lab=vdda}
N 2080 -190 2080 -150 {lab=nqb}
N 2080 -90 2080 -60 {lab=bitb}
N 2080 -60 2080 -30 {lab=bitb}
N 2080 -30 2080 -10 {lab=bitb}
N 2080 -30 2220 -30 {lab=bitb}
N 2220 -30 2220 -10 {lab=bitb}
N 2080 -60 2400 -60 {lab=bitb}
N 2080 50 2080 400 {lab=vss}
N 2220 50 2220 400 {lab=vss}
N 2040 -220 2020 -220 {lab=setp}
N 2020 -220 2020 -100 {lab=setp}
N 2020 -100 2020 20 {lab=setp}
N 2020 20 2040 20 {lab=setp}
N 1980 -100 2020 -100 {lab=setp}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -160 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} 1940 -60 0 0 {name=p6 lab=bit}
C {devices/opin.sym} 2400 -60 0 0 {name=p7 lab=bitb}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -200 0 0 {name=MP5 L=0.15 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 lab=strobe}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -200 0 1 {name=MP3 L=0.15 W=1 body=vdda nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -200 0 0 {name=MP4 L=0.15 W=1 body=vdda nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -200 0 1 {name=MP6 L=0.15 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l2 lab=strobe}
C {devices/lab_wire.sym} 280 -40 0 0 {name=l5 lab=outn}
C {devices/lab_wire.sym} 540 -30 0 0 {name=l6 lab=outp}
C {sky130_fd_pr/nfet3_01v8.sym} 300 20 0 1 {name=MN3 L=0.15 W=1 body=vss nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 20 0 0 {name=MN4 L=0.15 W=1 body=vss nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 55 0 0 {name=MP7 L=0.15 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 55 0 0 {name=l7 lab=strobe}
C {sky130_fd_pr/pfet3_01v8.sym} 840 55 0 1 {name=MP8 L=0.15 W=0.5 body=vdda nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 55 0 1 {name=l8 lab=strobe}
C {devices/lab_wire.sym} 200 85 0 0 {name=l11 lab=xp}
C {devices/lab_wire.sym} 640 85 0 0 {name=l12 lab=xn}
C {sky130_fd_pr/nfet3_01v8.sym} 260 150 0 0 {name=MN1 L=0.2 W=0.5 body=vss nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 150 0 0 {name=l13 lab=inp}
C {sky130_fd_pr/nfet3_01v8.sym} 560 150 0 1 {name=MN2 L=0.2 W=0.5 body=vss nf=1 mult=1 ad=0.145 as=0.145 pd=2.16 ps=2.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 150 0 1 {name=l14 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 300 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 390 280 0 0 {name=MN0 L=0.5 W=0.42 body=vss nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 280 0 0 {name=l15 lab=strobe}
C {devices/lab_wire.sym} 345 210 0 0 {name=l16 lab=ct}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -150 0 0 {name=MPI1 L=0.15 W=0.84 body=vdda nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -50 0 0 {name=MNI1 L=0.15 W=0.84 body=vss nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l18 lab=setp}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -150 0 0 {name=MPI2 L=0.15 W=0.84 body=vdda nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -50 0 0 {name=MNI2 L=0.15 W=0.84 body=vss nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l20 lab=outp}
C {devices/lab_wire.sym} 1480 -100 0 0 {name=l22 lab=resetp}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -220 0 0 {name=MPA_q L=0.15 W=1.68 body=vdda nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 -120 0 1 {name=MPB_q L=0.15 W=1.68 body=vdda nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -120 0 1 {name=l23 lab=bitb}
C {devices/lab_wire.sym} 1620 -170 0 0 {name=l24 lab=nq}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 20 0 0 {name=MNA_q L=0.15 W=0.84 body=vss nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 20 0 1 {name=MNB_q L=0.15 W=0.84 body=vss nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 20 0 1 {name=l25 lab=bitb}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 -220 0 0 {name=MPA_qb L=0.15 W=1.68 body=vdda nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -120 0 1 {name=MPB_qb L=0.15 W=1.68 body=vdda nf=1 mult=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l27 lab=bit}
C {devices/lab_wire.sym} 2080 -170 0 0 {name=l28 lab=nqb}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 20 0 0 {name=MNA_qb L=0.15 W=0.84 body=vss nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 20 0 1 {name=MNB_qb L=0.15 W=0.84 body=vss nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 20 0 1 {name=l29 lab=bit}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l30 lab=setp}
