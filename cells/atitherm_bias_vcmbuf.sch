v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm divider and buffer} 1880 -420 0 0 0.4 0.4 {}
T {long because a short one
leaks 80 nA at ff_hot} 1700 -190 0 0 0.2 0.2 {}
T {own wells, about 1 uA} 1740 30 0 0 0.2 0.2 {}
T {vcm to vss
when off} 2500 100 0 0 0.2 0.2 {}
T {1.5 pF, holds vcm against
comparator kickback and sets
the dominant pole of the buffer} 2600 60 0 0 0.2 0.2 {}
T {unity-gain buffer, 8 uA from nb,
so the switched load sees a low
impedance in both phases} 2140 200 0 0 0.2 0.2 {}
T {tail in eight 2 um fingers, the
width of the ibias reference, so
both take one model bin} 2260 130 0 0 0.2 0.2 {}
T {mirror gate to vdda
when off} 1960 -290 0 0 0.2 0.2 {}
T {inverting input on its own pin,
so a testbench can break the loop} 2400 300 0 0 0.2 0.2 {}
N 1700 -240 2720 -240 {lab=vdda}
N 1700 480 2720 480 {lab=vss}
N 1940 -240 1940 -170 {lab=vdda}
N 1940 -110 1940 -60 {lab=xvcm}
N 1940 -60 1940 -30 {lab=xvcm}
N 1940 0 1970 0 {lab=xvcm}
N 1970 0 1970 -60 {lab=xvcm}
N 1970 -60 1940 -60 {lab=xvcm}
N 1970 -60 2040 -60 {lab=xvcm}
N 1900 0 1880 0 {lab=vdiv}
N 1880 0 1880 60 {lab=vdiv}
N 1880 60 1940 60 {lab=vdiv}
N 1940 30 1940 60 {lab=vdiv}
N 1940 60 1940 90 {lab=vdiv}
N 1940 60 1970 60 {lab=vdiv}
N 1970 60 2040 60 {lab=vdiv}
N 2040 60 2100 60 {lab=vdiv}
N 2100 60 2100 0 {lab=vdiv}
N 2100 0 2140 0 {lab=vdiv}
N 2040 60 2040 110 {lab=vdiv}
N 1940 120 1970 120 {lab=vdiv}
N 1970 120 1970 60 {lab=vdiv}
N 1900 120 1880 120 {lab=vss}
N 1880 120 1880 180 {lab=vss}
N 1880 180 1940 180 {lab=vss}
N 1940 150 1940 180 {lab=vss}
N 1940 180 1940 480 {lab=vss}
N 2100 -240 2100 -170 {lab=vdda}
N 2100 -110 2100 -90 {lab=bufd}
N 2100 -90 2180 -90 {lab=bufd}
N 2180 -240 2180 -170 {lab=vdda}
N 2180 -110 2180 -90 {lab=bufd}
N 2180 -90 2250 -90 {lab=bufd}
N 2180 -90 2180 -30 {lab=bufd}
N 2220 -140 2250 -140 {lab=bufd}
N 2250 -140 2280 -140 {lab=bufd}
N 2250 -140 2250 -90 {lab=bufd}
N 2250 -90 2250 -60 {lab=bufd}
N 2320 -240 2320 -170 {lab=vdda}
N 2320 -110 2320 -60 {lab=vcm}
N 2320 -60 2320 -30 {lab=vcm}
N 2320 -60 2400 -60 {lab=vcm}
N 2360 0 2400 0 {lab=inn}
N 2400 -60 2480 -60 {lab=vcm}
N 2480 -60 2580 -60 {lab=vcm}
N 2580 -60 2680 -60 {lab=vcm}
N 2680 -60 2720 -60 {lab=vcm}
N 2180 30 2180 60 {lab=buft}
N 2320 30 2320 60 {lab=buft}
N 2180 60 2250 60 {lab=buft}
N 2250 60 2320 60 {lab=buft}
N 2250 60 2250 110 {lab=buft}
N 2250 170 2250 480 {lab=vss}
N 2320 60 2380 60 {lab=buft}
N 2380 60 2380 90 {lab=buft}
N 2480 -60 2480 10 {lab=vcm}
N 2480 70 2480 480 {lab=vss}
N 2580 -60 2580 -30 {lab=vcm}
N 2580 30 2580 480 {lab=vss}
N 2680 -60 2680 -30 {lab=vcm}
N 2680 30 2680 480 {lab=vss}
C {devices/iopin.sym} 1700 -240 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} 1700 480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1700 -120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 1700 -80 0 0 {name=p4 lab=enb}
C {devices/ipin.sym} 1700 240 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} 1700 280 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 2720 -60 0 0 {name=p7 lab=vcm}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l1 lab=inn}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -140 0 0 {name=MPvcm body=vdda L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -140 0 0 {name=l37 lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MPvcmh L=8 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=4.36 ps=4.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/capa.sym} 2040 -30 0 0 {name=Cw_xvcm m=1 value=2f}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 120 0 0 {name=MPvcml L=8 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=4.36 ps=4.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2460 40 0 0 {name=MNvcmoff body=vss L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 40 0 0 {name=l40 lab=enb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 0 0 0 {name=Cvcm model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/capa.sym} 2680 0 0 0 {name=Cw_vcm m=1 value=5f}
C {devices/lab_wire.sym} 2040 -60 0 0 {name=l44 lab=xvcm}
T {unity-gain buffer, 8 uA from nb,
so the switched load sees a low
impedance in both phases} 2140 200 0 0 0.2 0.2 {}
T {tail in eight 2 um fingers, the
width of the ibias reference, so
both take one model bin} 2260 130 0 0 0.2 0.2 {}
T {mirror gate to vdda
when off} 1960 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 -140 0 0 {name=MPbufup body=vdda L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -140 0 0 {name=l45 lab=en}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 -140 0 1 {name=MPbufd body=vdda L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2300 -140 0 0 {name=MPbufo body=vdda L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2160 0 0 0 {name=MNbufp body=vss L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2340 0 0 1 {name=MNbufn body=vss L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2230 140 0 0 {name=MNbuft body=vss L=8 W=16 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 140 0 0 {name=l46 lab=nb}
C {devices/capa.sym} 2040 140 0 0 {name=Cw_vdiv m=1 value=3f}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l47 lab=vss}
C {devices/capa.sym} 2250 -30 0 0 {name=Cw_bufd m=1 value=2f}
C {devices/lab_pin.sym} 2250 0 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 2380 120 0 0 {name=Cw_buft m=1 value=2f}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l49 lab=vss}
C {devices/lab_wire.sym} 2020 60 0 0 {name=l50 lab=vdiv}
C {devices/lab_wire.sym} 2140 -90 0 0 {name=l51 lab=bufd}
C {devices/lab_wire.sym} 2290 60 0 0 {name=l52 lab=buft}
