v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock gate} -320 -230 0 0 0.3 0.3 {}
T {stops every phase while en is low} -320 -200 0 0 0.2 0.2 {}
T {strobe start, after p2d and p2v have fallen} 200 -230 0 0 0.3 0.3 {}
T {long channels and a gate capacitor set the delay} 360 -200 0 0 0.2 0.2 {}
T {strobe width} 1000 -230 0 0 0.3 0.3 {}
T {long nfet and a gate capacitor set the width} 1000 -200 0 0 0.2 0.2 {}
T {strobe window} 1600 -230 0 0 0.3 0.3 {}
T {comparator clock, about 20 fF} 1840 -200 0 0 0.2 0.2 {}
T {restore the slow edges} 640 220 0 0 0.2 0.2 {}
T {restore the slow edges} 1260 220 0 0 0.2 0.2 {}
N -440 -160 2300 -160 {lab=vdda}
N -440 160 2300 160 {lab=vss}
N -440 -20 -320 -20 {lab=clk}
N -440 20 -320 20 {lab=en}
N -280 -40 -280 -160 {lab=vdda}
N -280 40 -280 160 {lab=vss}
N -220 0 -120 0 {lab=clkn}
N -180 60 -180 160 {lab=vss}
N 240 -40 240 -160 {lab=vdda}
N 240 40 240 160 {lab=vss}
N 300 0 400 0 {lab=gapn}
N 340 60 340 160 {lab=vss}
N 400 -60 400 0 {lab=gapn}
N 400 0 400 60 {lab=gapn}
N 440 -90 440 -160 {lab=vdda}
N 440 -60 470 -60 {lab=vdda}
N 470 -60 470 -160 {lab=vdda}
N 440 90 440 160 {lab=vss}
N 440 60 470 60 {lab=vss}
N 470 60 470 160 {lab=vss}
N 440 -30 440 0 {lab=gap_slow}
N 440 0 440 30 {lab=gap_slow}
N 440 0 520 0 {lab=gap_slow}
N 520 0 520 60 {lab=gap_slow}
N 520 0 660 0 {lab=gap_slow}
N 560 30 560 60 {lab=vss}
N 560 60 560 90 {lab=vss}
N 560 90 560 160 {lab=vss}
N 600 60 600 160 {lab=vss}
N 660 -60 660 0 {lab=gap_slow}
N 660 0 660 60 {lab=gap_slow}
N 700 -90 700 -160 {lab=vdda}
N 700 -60 730 -60 {lab=vdda}
N 730 -60 730 -160 {lab=vdda}
N 700 90 700 160 {lab=vss}
N 700 60 730 60 {lab=vss}
N 730 60 730 160 {lab=vss}
N 700 -30 700 0 {lab=gap_sharpn}
N 700 0 700 30 {lab=gap_sharpn}
N 700 0 820 0 {lab=gap_sharpn}
N 770 60 770 160 {lab=vss}
N 860 -40 860 -160 {lab=vdda}
N 860 40 860 160 {lab=vss}
N 900 0 1020 0 {lab=strobe_on}
N 940 60 940 160 {lab=vss}
N 1020 -60 1020 0 {lab=strobe_on}
N 1020 0 1020 60 {lab=strobe_on}
N 1060 -90 1060 -160 {lab=vdda}
N 1060 -60 1090 -60 {lab=vdda}
N 1090 -60 1090 -160 {lab=vdda}
N 1060 90 1060 160 {lab=vss}
N 1060 60 1090 60 {lab=vss}
N 1090 60 1090 160 {lab=vss}
N 1060 -30 1060 0 {lab=end_slown}
N 1060 0 1060 30 {lab=end_slown}
N 1060 0 1140 0 {lab=end_slown}
N 1140 0 1140 60 {lab=end_slown}
N 1140 0 1280 0 {lab=end_slown}
N 1180 30 1180 60 {lab=vss}
N 1180 60 1180 90 {lab=vss}
N 1180 90 1180 160 {lab=vss}
N 1220 60 1220 160 {lab=vss}
N 1280 -60 1280 0 {lab=end_slown}
N 1280 0 1280 60 {lab=end_slown}
N 1320 -90 1320 -160 {lab=vdda}
N 1320 -60 1350 -60 {lab=vdda}
N 1350 -60 1350 -160 {lab=vdda}
N 1320 90 1320 160 {lab=vss}
N 1320 60 1350 60 {lab=vss}
N 1350 60 1350 160 {lab=vss}
N 1320 -30 1320 0 {lab=strobe_off}
N 1320 0 1320 30 {lab=strobe_off}
N 1320 0 1440 0 {lab=strobe_off}
N 1370 60 1370 160 {lab=vss}
N 1480 -40 1480 -160 {lab=vdda}
N 1480 40 1480 160 {lab=vss}
N 1520 0 1640 0 {lab=strobe_offn}
N 1570 60 1570 160 {lab=vss}
N 1680 -40 1680 -160 {lab=vdda}
N 1680 40 1680 160 {lab=vss}
N 1740 0 1840 0 {lab=strobe_n}
N 1780 60 1780 160 {lab=vss}
N 1880 -40 1880 -160 {lab=vdda}
N 1880 40 1880 160 {lab=vss}
N 1920 0 2400 0 {lab=strobe}
N 2000 60 2000 160 {lab=vss}
C {devices/iopin.sym} -440 -160 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -440 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -20 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -440 20 0 0 {name=p4 lab=en}
C {atitherm_clkgen_nand2.sym} -280 0 0 0 {name=xclk}
C {devices/capa.sym} -180 30 0 0 {name=Cw_clkn m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} -120 0 0 0 {name=l1 lab=clkn}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l3 lab=clkn}
C {devices/lab_pin.sym} 200 0 0 0 {name=l4 lab=p2db}
C {devices/lab_pin.sym} 200 20 0 0 {name=l5 lab=p2vb}
C {atitherm_clkgen_nand3.sym} 240 0 0 0 {name=xgap}
C {devices/capa.sym} 340 30 0 0 {name=Cw_gapn m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=Mp_dstart L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="long channel sets the strobe start delay"}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=Mn_dstart L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="long channel sets the strobe start delay"}
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=Mc_dstart L=2.5 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=6.16 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="gate capacitor of the strobe start delay"}
C {devices/capa.sym} 600 30 0 0 {name=Cw_gap_slow m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 680 -60 0 0 {name=Mp_gap1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=Mn_gap1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {devices/capa.sym} 770 30 0 0 {name=Cw_gap_sharpn m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_inv.sym} 860 0 0 0 {name=xgap2}
C {devices/capa.sym} 940 30 0 0 {name=Cw_strobe_on m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 990 0 0 0 {name=l6 lab=strobe_on}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=Mp_dend L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="long channel sets the strobe width delay"}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=Mn_dend L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="long channel sets the strobe width delay"}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=Mc_dend L=3 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=10.16 ps=10.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="gate capacitor of the strobe width delay"}
C {devices/capa.sym} 1220 30 0 0 {name=Cw_end_slown m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=Mp_end1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=Mn_end1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {devices/capa.sym} 1370 30 0 0 {name=Cw_strobe_off m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 1410 0 0 0 {name=l7 lab=strobe_off}
C {atitherm_clkgen_inv.sym} 1480 0 0 0 {name=xend2}
C {devices/capa.sym} 1570 30 0 0 {name=Cw_strobe_offn m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l8 lab=strobe_on}
C {devices/lab_pin.sym} 1640 20 0 0 {name=l9 lab=en}
C {atitherm_clkgen_nand3.sym} 1680 0 0 0 {name=xstb}
C {devices/capa.sym} 1780 30 0 0 {name=Cw_strobe_n m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 1880 0 0 0 {name=xstbdrv}
C {devices/capa.sym} 2000 30 0 0 {name=Cw_strobe m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 2100 0 0 0 {name=l10 lab=strobe}
T {phase 1 request, after the strobe has ended} -320 250 0 0 0.3 0.3 {}
T {interlock on the strobe, sensed late} -120 280 0 0 0.2 0.2 {}
T {pout, opens first at the falling clock edge} 160 250 0 0 0.3 0.3 {}
T {closes once both halves of p1 are open, held low without en; Cint is frozen before any plate lets go} 160 280 0 0 0.2 0.2 {}
N -440 320 2300 320 {lab=vdda}
N -440 640 2300 640 {lab=vss}
N -280 440 -280 320 {lab=vdda}
N -280 520 -280 640 {lab=vss}
N -220 480 -140 480 {lab=phase1_reqn}
N -140 480 -140 460 {lab=phase1_reqn}
N -140 460 -80 460 {lab=phase1_reqn}
N -180 540 -180 640 {lab=vss}
N -40 440 -40 320 {lab=vdda}
N -40 520 -40 640 {lab=vss}
N 20 480 100 480 {lab=phase1_req}
N 60 540 60 640 {lab=vss}
N 200 440 200 320 {lab=vdda}
N 200 520 200 640 {lab=vss}
N 260 480 380 480 {lab=pout_req}
N 380 480 380 460 {lab=pout_req}
N 380 460 400 460 {lab=pout_req}
N 310 540 310 640 {lab=vss}
N 440 440 440 320 {lab=vdda}
N 440 520 440 640 {lab=vss}
N 500 480 620 480 {lab=pout_n}
N 540 540 540 640 {lab=vss}
N 660 440 660 320 {lab=vdda}
N 660 520 660 640 {lab=vss}
N 700 480 2400 480 {lab=pout}
N 760 540 760 640 {lab=vss}
C {devices/lab_pin.sym} -440 320 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} -440 640 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -320 460 0 0 {name=l13 lab=strobe_off}
C {devices/lab_pin.sym} -320 480 0 0 {name=l14 lab=clkn}
C {devices/lab_pin.sym} -320 500 0 0 {name=l15 lab=en}
C {atitherm_clkgen_nand3.sym} -280 480 0 0 {name=xreq}
C {devices/capa.sym} -180 510 0 0 {name=Cw_phase1_reqn m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} -80 500 0 0 {name=l16 lab=strobe_late}
C {atitherm_clkgen_nor2.sym} -40 480 0 0 {name=xlock}
C {devices/capa.sym} 60 510 0 0 {name=Cw_phase1_req m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 100 480 0 0 {name=l17 lab=phase1_req}
C {devices/lab_pin.sym} 160 460 0 0 {name=l18 lab=p1_seen_n}
C {devices/lab_pin.sym} 160 500 0 0 {name=l72 lab=clkn}
C {atitherm_clkgen_nor2.sym} 200 480 0 0 {name=xpout}
C {devices/capa.sym} 310 510 0 0 {name=Cw_pout_req m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 400 500 0 0 {name=l19 lab=en}
C {atitherm_clkgen_nand2.sym} 440 480 0 0 {name=xpouten}
C {devices/capa.sym} 540 510 0 0 {name=Cw_pout_n m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 580 480 0 0 {name=l20 lab=pout_n}
C {atitherm_clkgen_drv.sym} 660 480 0 0 {name=xpout_drv}
C {devices/capa.sym} 760 510 0 0 {name=Cw_pout m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 820 480 0 0 {name=l21 lab=pout}
T {poutb} 500 730 0 0 0.3 0.3 {}
N -440 800 2300 800 {lab=vdda}
N -440 1120 2300 1120 {lab=vss}
N 540 960 620 960 {lab=pout_n}
N 660 920 660 800 {lab=vdda}
N 660 1000 660 1120 {lab=vss}
N 700 960 820 960 {lab=pout_m}
N 760 1020 760 1120 {lab=vss}
N 860 920 860 800 {lab=vdda}
N 860 1000 860 1120 {lab=vss}
N 900 960 2400 960 {lab=poutb}
N 960 1020 960 1120 {lab=vss}
T {strobe sensed late} -440 730 0 0 0.3 0.3 {}
T {long pfet and gate capacitor delay the fall of strobe_late} -440 760 0 0 0.2 0.2 {}
T {restores the slow edge} -120 1160 0 0 0.2 0.2 {}
N -440 960 -320 960 {lab=strobe}
N -320 900 -320 960 {lab=strobe}
N -320 960 -320 1020 {lab=strobe}
N -280 870 -280 800 {lab=vdda}
N -280 900 -250 900 {lab=vdda}
N -250 900 -250 800 {lab=vdda}
N -280 1050 -280 1120 {lab=vss}
N -280 1020 -250 1020 {lab=vss}
N -250 1020 -250 1120 {lab=vss}
N -280 930 -280 960 {lab=strobe_slow}
N -280 960 -280 990 {lab=strobe_slow}
N -280 960 -200 960 {lab=strobe_slow}
N -200 960 -200 1020 {lab=strobe_slow}
N -200 960 -80 960 {lab=strobe_slow}
N -160 990 -160 1020 {lab=vss}
N -160 1020 -160 1050 {lab=vss}
N -160 1050 -160 1120 {lab=vss}
N -120 1020 -120 1120 {lab=vss}
N -80 900 -80 960 {lab=strobe_slow}
N -80 960 -80 1020 {lab=strobe_slow}
N -40 870 -40 800 {lab=vdda}
N -40 900 -10 900 {lab=vdda}
N -10 900 -10 800 {lab=vdda}
N -40 1050 -40 1120 {lab=vss}
N -40 1020 -10 1020 {lab=vss}
N -10 1020 -10 1120 {lab=vss}
N -40 930 -40 960 {lab=strobe_late}
N -40 960 -40 990 {lab=strobe_late}
N -40 960 100 960 {lab=strobe_late}
N 20 1020 20 1120 {lab=vss}
C {devices/lab_pin.sym} -440 960 0 0 {name=l67 lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=Mp_dlock L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="long channel sets the strobe interlock delay"}
C {sky130_fd_pr/nfet_01v8.sym} -300 1020 0 0 {name=Mn_dlock L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="passes the rising strobe quickly"}
C {sky130_fd_pr/nfet_01v8.sym} -180 1020 0 0 {name=Mc_dlock L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="gate capacitor of the strobe interlock delay"}
C {devices/capa.sym} -120 990 0 0 {name=Cw_strobe_slow m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} -60 900 0 0 {name=Mp_lockr L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {sky130_fd_pr/nfet_01v8.sym} -60 1020 0 0 {name=Mn_lockr L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {devices/capa.sym} 20 990 0 0 {name=Cw_strobe_late m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 100 960 0 1 {name=l68 lab=strobe_late}
C {devices/lab_pin.sym} -440 800 0 0 {name=l22 lab=vdda}
C {devices/lab_pin.sym} -440 1120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 540 960 0 0 {name=l24 lab=pout_n}
C {atitherm_clkgen_inv.sym} 660 960 0 0 {name=xpoutm}
C {devices/capa.sym} 760 990 0 0 {name=Cw_pout_m m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 860 960 0 0 {name=xpoutb}
C {devices/capa.sym} 960 990 0 0 {name=Cw_poutb m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 1020 960 0 0 {name=l25 lab=poutb}
T {p1e, only after both halves of the pout switch have opened} -240 1210 0 0 0.3 0.3 {}
T {senses the switch gates themselves, so a slow pout cannot close the margin; no wait for the strobe, so the ota never runs open} -240 1240 0 0 0.2 0.2 {}
N -240 1280 2300 1280 {lab=vdda}
N -240 1600 2300 1600 {lab=vss}
N 100 1400 100 1280 {lab=vdda}
N 100 1480 100 1600 {lab=vss}
N 160 1440 300 1440 {lab=pout_seen}
N 300 1440 300 1460 {lab=pout_seen}
N 300 1460 320 1460 {lab=pout_seen}
N 250 1500 250 1600 {lab=vss}
C {devices/lab_pin.sym} 60 1420 0 0 {name=l65 lab=pout}
C {devices/lab_pin.sym} 60 1460 0 0 {name=l66 lab=poutb}
C {atitherm_clkgen_open.sym} 100 1440 0 0 {name=xpout_open}
N 360 1400 360 1280 {lab=vdda}
N 360 1480 360 1600 {lab=vss}
N 420 1440 540 1440 {lab=p1e_n}
N 460 1500 460 1600 {lab=vss}
N 580 1400 580 1280 {lab=vdda}
N 580 1480 580 1600 {lab=vss}
N 620 1440 2400 1440 {lab=p1e}
N 680 1500 680 1600 {lab=vss}
C {devices/lab_pin.sym} -240 1280 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} -240 1600 0 0 {name=l27 lab=vss}
C {devices/capa.sym} 250 1470 0 0 {name=Cw_pout_seen m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l29 lab=clkn}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l73 lab=en}
C {atitherm_clkgen_nand3.sym} 360 1440 0 0 {name=xp1e}
C {devices/capa.sym} 460 1470 0 0 {name=Cw_p1e_n m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 500 1440 0 0 {name=l30 lab=p1e_n}
C {atitherm_clkgen_drv.sym} 580 1440 0 0 {name=xp1e_drv}
C {devices/capa.sym} 680 1470 0 0 {name=Cw_p1e m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 740 1440 0 0 {name=l31 lab=p1e}
T {p1eb} 420 1690 0 0 0.3 0.3 {}
N 420 1760 2300 1760 {lab=vdda}
N 420 2080 2300 2080 {lab=vss}
N 460 1920 540 1920 {lab=p1e_n}
N 580 1880 580 1760 {lab=vdda}
N 580 1960 580 2080 {lab=vss}
N 620 1920 740 1920 {lab=p1e_m}
N 680 1980 680 2080 {lab=vss}
N 780 1880 780 1760 {lab=vdda}
N 780 1960 780 2080 {lab=vss}
N 820 1920 2400 1920 {lab=p1eb}
N 880 1980 880 2080 {lab=vss}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 460 1920 0 0 {name=l34 lab=p1e_n}
C {atitherm_clkgen_inv.sym} 580 1920 0 0 {name=xp1em}
C {devices/capa.sym} 680 1950 0 0 {name=Cw_p1e_m m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 780 1920 0 0 {name=xp1eb}
C {devices/capa.sym} 880 1950 0 0 {name=Cw_p1eb m=1 value=5f comment="wire load estimate"}
T {p1, a few ns behind p1e and only after the strobe} -240 2170 0 0 0.3 0.3 {}
T {long channels and a gate capacitor set the early phase delay} -240 2200 0 0 0.2 0.2 {}
T {restores the slow edge} 120 2600 0 0 0.2 0.2 {}
N -240 2240 2300 2240 {lab=vdda}
N -240 2560 2300 2560 {lab=vss}
N -200 2400 -120 2400 {lab=p1e}
N -120 2340 -120 2400 {lab=p1e}
N -120 2400 -120 2460 {lab=p1e}
N -80 2310 -80 2240 {lab=vdda}
N -80 2340 -50 2340 {lab=vdda}
N -50 2340 -50 2240 {lab=vdda}
N -80 2490 -80 2560 {lab=vss}
N -80 2460 -50 2460 {lab=vss}
N -50 2460 -50 2560 {lab=vss}
N -80 2370 -80 2400 {lab=p1_slown}
N -80 2400 -80 2430 {lab=p1_slown}
N -80 2400 0 2400 {lab=p1_slown}
N 0 2400 0 2460 {lab=p1_slown}
N 0 2400 140 2400 {lab=p1_slown}
N 40 2430 40 2460 {lab=vss}
N 40 2460 40 2490 {lab=vss}
N 40 2490 40 2560 {lab=vss}
N 80 2460 80 2560 {lab=vss}
N 140 2340 140 2400 {lab=p1_slown}
N 140 2400 140 2460 {lab=p1_slown}
N 180 2310 180 2240 {lab=vdda}
N 180 2340 210 2340 {lab=vdda}
N 210 2340 210 2240 {lab=vdda}
N 180 2490 180 2560 {lab=vss}
N 180 2460 210 2460 {lab=vss}
N 210 2460 210 2560 {lab=vss}
N 180 2370 180 2400 {lab=p1_sharp}
N 180 2400 180 2430 {lab=p1_sharp}
N 180 2400 300 2400 {lab=p1_sharp}
N 300 2400 300 2380 {lab=p1_sharp}
N 240 2460 240 2560 {lab=vss}
N 340 2360 340 2240 {lab=vdda}
N 340 2440 340 2560 {lab=vss}
N 400 2400 500 2400 {lab=p1_n}
N 440 2460 440 2560 {lab=vss}
N 540 2360 540 2240 {lab=vdda}
N 540 2440 540 2560 {lab=vss}
N 580 2400 2400 2400 {lab=p1}
N 640 2460 640 2560 {lab=vss}
C {devices/lab_pin.sym} -240 2240 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} -240 2560 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} -200 2400 0 0 {name=l37 lab=p1e}
C {sky130_fd_pr/pfet_01v8.sym} -100 2340 0 0 {name=Mp_dp1 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="long channel sets the early phase delay"}
C {sky130_fd_pr/nfet_01v8.sym} -100 2460 0 0 {name=Mn_dp1 L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="long channel sets the early phase delay"}
C {sky130_fd_pr/nfet_01v8.sym} 20 2460 0 0 {name=Mc_dp1 L=1.2 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=3.56 ps=3.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="gate capacitor of the early phase delay"}
C {devices/capa.sym} 80 2430 0 0 {name=Cw_p1_slown m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 160 2340 0 0 {name=Mp_p1r L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {sky130_fd_pr/nfet_01v8.sym} 160 2460 0 0 {name=Mn_p1r L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {devices/capa.sym} 240 2430 0 0 {name=Cw_p1_sharp m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 280 2400 0 0 {name=l38 lab=p1_sharp}
C {atitherm_clkgen_nand2.sym} 340 2400 0 0 {name=xp1m}
C {devices/lab_wire.sym} 470 2400 0 0 {name=l75 lab=p1_n}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l74 lab=p1_hold}
C {devices/capa.sym} 440 2430 0 0 {name=Cw_p1_n m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 540 2400 0 0 {name=xp1}
C {devices/capa.sym} 640 2430 0 0 {name=Cw_p1 m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 700 2400 0 0 {name=l39 lab=p1}
T {p1b} 380 2650 0 0 0.3 0.3 {}
N -440 2720 2300 2720 {lab=vdda}
N -440 3040 2300 3040 {lab=vss}
N 380 2880 500 2880 {lab=p1_pos}
N 340 2840 340 2720 {lab=vdda}
N 340 2920 340 3040 {lab=vss}
N 440 2940 440 3040 {lab=vss}
N 540 2840 540 2720 {lab=vdda}
N 540 2920 540 3040 {lab=vss}
N 580 2880 2400 2880 {lab=p1b}
N 640 2940 640 3040 {lab=vss}
T {p1 seen open} -440 2650 0 0 0.3 0.3 {}
T {pout closes only after both halves of the p1 switch have opened} -440 2680 0 0 0.2 0.2 {}
N -300 2840 -300 2720 {lab=vdda}
N -300 2920 -300 3040 {lab=vss}
N -240 2880 -140 2880 {lab=p1_seen}
N -190 2940 -190 3040 {lab=vss}
N -100 2840 -100 2720 {lab=vdda}
N -100 2920 -100 3040 {lab=vss}
N -60 2880 60 2880 {lab=p1_seen_n}
N 0 2940 0 3040 {lab=vss}
C {devices/lab_pin.sym} -340 2860 0 0 {name=l69 lab=p1}
C {devices/lab_pin.sym} -340 2900 0 0 {name=l70 lab=p1b}
C {atitherm_clkgen_open.sym} -300 2880 0 0 {name=xp1_open}
C {devices/capa.sym} -190 2910 0 0 {name=Cw_p1_seen m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_inv.sym} -100 2880 0 0 {name=xp1_seen_n}
C {devices/capa.sym} 0 2910 0 0 {name=Cw_p1_seen_n m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} 60 2880 0 1 {name=l71 lab=p1_seen_n}
C {devices/lab_pin.sym} -440 2720 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} -440 3040 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 300 2880 0 0 {name=l42 lab=p1_n}
C {atitherm_clkgen_inv.sym} 340 2880 0 0 {name=xp1p}
C {devices/capa.sym} 440 2910 0 0 {name=Cw_p1_pos m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 540 2880 0 0 {name=xp1b}
C {devices/capa.sym} 640 2910 0 0 {name=Cw_p1b m=1 value=5f comment="wire load estimate"}
T {decision} -440 3130 0 0 0.3 0.3 {}
T {phase 2 after pout has risen} -80 3130 0 0 0.3 0.3 {}
T {long nfet and a gate capacitor set the non-overlap delay} -80 3160 0 0 0.2 0.2 {}
T {restores the slow edge} 240 3560 0 0 0.2 0.2 {}
T {p2d, phase 2 with bit low, released only after pout has opened} 440 3130 0 0 0.3 0.3 {}
N -440 3200 2300 3200 {lab=vdda}
N -440 3520 2300 3520 {lab=vss}
N -440 3360 -320 3360 {lab=bit}
N -280 3320 -280 3200 {lab=vdda}
N -280 3400 -280 3520 {lab=vss}
N -240 3360 -140 3360 {lab=bitn}
N -200 3420 -200 3520 {lab=vss}
N -80 3360 0 3360 {lab=pout}
N 0 3300 0 3360 {lab=pout}
N 0 3360 0 3420 {lab=pout}
N 40 3270 40 3200 {lab=vdda}
N 40 3300 70 3300 {lab=vdda}
N 70 3300 70 3200 {lab=vdda}
N 40 3450 40 3520 {lab=vss}
N 40 3420 70 3420 {lab=vss}
N 70 3420 70 3520 {lab=vss}
N 40 3330 40 3360 {lab=pout_slown}
N 40 3360 40 3390 {lab=pout_slown}
N 40 3360 120 3360 {lab=pout_slown}
N 120 3360 120 3420 {lab=pout_slown}
N 120 3360 260 3360 {lab=pout_slown}
N 160 3390 160 3420 {lab=vss}
N 160 3420 160 3450 {lab=vss}
N 160 3450 160 3520 {lab=vss}
N 200 3420 200 3520 {lab=vss}
N 260 3300 260 3360 {lab=pout_slown}
N 260 3360 260 3420 {lab=pout_slown}
N 300 3270 300 3200 {lab=vdda}
N 300 3300 330 3300 {lab=vdda}
N 330 3300 330 3200 {lab=vdda}
N 300 3450 300 3520 {lab=vss}
N 300 3420 330 3420 {lab=vss}
N 330 3420 330 3520 {lab=vss}
N 300 3330 300 3360 {lab=pout_late}
N 300 3360 300 3390 {lab=pout_late}
N 300 3360 420 3360 {lab=pout_late}
N 360 3420 360 3520 {lab=vss}
N 520 3320 520 3200 {lab=vdda}
N 520 3400 520 3520 {lab=vss}
N 580 3360 700 3360 {lab=p2d_n}
N 620 3420 620 3520 {lab=vss}
N 740 3320 740 3200 {lab=vdda}
N 740 3400 740 3520 {lab=vss}
N 780 3360 2400 3360 {lab=p2d}
N 840 3420 840 3520 {lab=vss}
C {devices/lab_pin.sym} -440 3200 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} -440 3520 0 0 {name=l44 lab=vss}
C {atitherm_clkgen_inv.sym} -280 3360 0 0 {name=xbitn}
C {devices/capa.sym} -200 3390 0 0 {name=Cw_bitn m=1 value=2f comment="wire load estimate"}
C {devices/lab_pin.sym} -140 3360 0 1 {name=l45 lab=bitn}
C {devices/lab_pin.sym} -80 3360 0 0 {name=l46 lab=pout}
C {sky130_fd_pr/pfet_01v8.sym} 20 3300 0 0 {name=Mp_dp2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="long channel sets the phase 2 non-overlap delay"}
C {sky130_fd_pr/nfet_01v8.sym} 20 3420 0 0 {name=Mn_dp2 L=7 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="long channel sets the phase 2 non-overlap delay"}
C {sky130_fd_pr/nfet_01v8.sym} 140 3420 0 0 {name=Mc_dp2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="gate capacitor of the phase 2 non-overlap delay"}
C {devices/capa.sym} 200 3390 0 0 {name=Cw_pout_slown m=1 value=2f comment="wire load estimate"}
C {sky130_fd_pr/pfet_01v8.sym} 280 3300 0 0 {name=Mp_p2r L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {sky130_fd_pr/nfet_01v8.sym} 280 3420 0 0 {name=Mn_p2r L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=2 ps=2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X comment="restores the slow edge"}
C {devices/capa.sym} 360 3390 0 0 {name=Cw_pout_late m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 420 3360 0 0 {name=l47 lab=pout_late}
C {devices/lab_pin.sym} 480 3340 0 0 {name=l48 lab=pout_late}
C {devices/lab_pin.sym} 480 3380 0 0 {name=l49 lab=bitn}
C {atitherm_clkgen_nand2.sym} 520 3360 0 0 {name=xp2d}
C {devices/capa.sym} 620 3390 0 0 {name=Cw_p2d_n m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 660 3360 0 0 {name=l50 lab=p2d_n}
C {atitherm_clkgen_drv.sym} 740 3360 0 0 {name=xp2d_drv}
C {devices/capa.sym} 840 3390 0 0 {name=Cw_p2d m=1 value=5f comment="wire load estimate"}
T {p2db} 580 3610 0 0 0.3 0.3 {}
N 580 3680 2300 3680 {lab=vdda}
N 580 4000 2300 4000 {lab=vss}
N 620 3840 700 3840 {lab=p2d_n}
N 740 3800 740 3680 {lab=vdda}
N 740 3880 740 4000 {lab=vss}
N 780 3840 900 3840 {lab=p2d_m}
N 840 3900 840 4000 {lab=vss}
N 940 3800 940 3680 {lab=vdda}
N 940 3880 940 4000 {lab=vss}
N 980 3840 2400 3840 {lab=p2db}
N 1040 3900 1040 4000 {lab=vss}
C {devices/lab_pin.sym} 580 3680 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 620 3840 0 0 {name=l53 lab=p2d_n}
C {atitherm_clkgen_inv.sym} 740 3840 0 0 {name=xp2dm}
C {devices/capa.sym} 840 3870 0 0 {name=Cw_p2d_m m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 940 3840 0 0 {name=xp2db}
C {devices/capa.sym} 1040 3870 0 0 {name=Cw_p2db m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 1100 3840 0 0 {name=l54 lab=p2db}
T {p2v, phase 2 with bit high} 440 4090 0 0 0.3 0.3 {}
N 440 4160 2300 4160 {lab=vdda}
N 440 4480 2300 4480 {lab=vss}
N 520 4280 520 4160 {lab=vdda}
N 520 4360 520 4480 {lab=vss}
N 580 4320 700 4320 {lab=p2v_n}
N 620 4380 620 4480 {lab=vss}
N 740 4280 740 4160 {lab=vdda}
N 740 4360 740 4480 {lab=vss}
N 780 4320 2400 4320 {lab=p2v}
N 840 4380 840 4480 {lab=vss}
C {devices/lab_pin.sym} 440 4160 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 440 4480 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 480 4300 0 0 {name=l57 lab=pout_late}
C {devices/lab_pin.sym} 480 4340 0 0 {name=l59 lab=bit}
C {atitherm_clkgen_nand2.sym} 520 4320 0 0 {name=xp2v}
C {devices/capa.sym} 620 4350 0 0 {name=Cw_p2v_n m=1 value=2f comment="wire load estimate"}
C {devices/lab_wire.sym} 660 4320 0 0 {name=l60 lab=p2v_n}
C {atitherm_clkgen_drv.sym} 740 4320 0 0 {name=xp2v_drv}
C {devices/capa.sym} 840 4350 0 0 {name=Cw_p2v m=1 value=5f comment="wire load estimate"}
T {p2vb} 580 4570 0 0 0.3 0.3 {}
N 580 4640 2300 4640 {lab=vdda}
N 580 4960 2300 4960 {lab=vss}
N 620 4800 700 4800 {lab=p2v_n}
N 740 4760 740 4640 {lab=vdda}
N 740 4840 740 4960 {lab=vss}
N 780 4800 900 4800 {lab=p2v_m}
N 840 4860 840 4960 {lab=vss}
N 940 4760 940 4640 {lab=vdda}
N 940 4840 940 4960 {lab=vss}
N 980 4800 2400 4800 {lab=p2vb}
N 1040 4860 1040 4960 {lab=vss}
C {devices/lab_pin.sym} 580 4640 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 580 4960 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 620 4800 0 0 {name=l63 lab=p2v_n}
C {atitherm_clkgen_inv.sym} 740 4800 0 0 {name=xp2vm}
C {devices/capa.sym} 840 4830 0 0 {name=Cw_p2v_m m=1 value=2f comment="wire load estimate"}
C {atitherm_clkgen_drv.sym} 940 4800 0 0 {name=xp2vb}
C {devices/capa.sym} 1040 4830 0 0 {name=Cw_p2vb m=1 value=5f comment="wire load estimate"}
C {devices/lab_wire.sym} 1100 4800 0 0 {name=l64 lab=p2vb}
C {devices/ipin.sym} -440 3360 0 0 {name=p5 lab=bit}
C {devices/opin.sym} 2400 2400 0 0 {name=p6 lab=p1}
C {devices/opin.sym} 2400 2880 0 0 {name=p7 lab=p1b}
C {devices/opin.sym} 2400 1440 0 0 {name=p8 lab=p1e}
C {devices/opin.sym} 2400 1920 0 0 {name=p9 lab=p1eb}
C {devices/opin.sym} 2400 3360 0 0 {name=p10 lab=p2d}
C {devices/opin.sym} 2400 3840 0 0 {name=p11 lab=p2db}
C {devices/opin.sym} 2400 4320 0 0 {name=p12 lab=p2v}
C {devices/opin.sym} 2400 4800 0 0 {name=p13 lab=p2vb}
C {devices/opin.sym} 2400 480 0 0 {name=p14 lab=pout}
C {devices/opin.sym} 2400 960 0 0 {name=p15 lab=poutb}
C {devices/opin.sym} 2400 0 0 0 {name=p16 lab=strobe}
T {p1 hold} -440 5050 0 0 0.3 0.3 {}
T {p1 rises only after the strobe, and once high stays high until p1_sharp falls, so it always opens after p1e} -440 5080 0 0 0.2 0.2 {}
N -440 5120 2300 5120 {lab=vdda}
N -440 5440 2300 5440 {lab=vss}
C {devices/lab_pin.sym} -440 5120 0 0 {name=l76 lab=vdda}
C {devices/lab_pin.sym} -440 5440 0 0 {name=l77 lab=vss}
N 0 5240 0 5120 {lab=vdda}
N 0 5320 0 5440 {lab=vss}
C {devices/lab_pin.sym} -40 5260 0 0 {name=l78 lab=phase1_req}
C {devices/lab_pin.sym} -40 5300 0 0 {name=l79 lab=p1}
C {atitherm_clkgen_nor2.sym} 0 5280 0 0 {name=xp1hold}
N 60 5280 160 5280 {lab=p1_hold_n}
C {devices/capa.sym} 110 5310 0 0 {name=Cw_p1_hold_n m=1 value=2f comment="wire load estimate"}
N 110 5340 110 5440 {lab=vss}
N 200 5240 200 5120 {lab=vdda}
N 200 5320 200 5440 {lab=vss}
C {atitherm_clkgen_inv.sym} 200 5280 0 0 {name=xp1holdi}
N 240 5280 360 5280 {lab=p1_hold}
C {devices/capa.sym} 300 5310 0 0 {name=Cw_p1_hold m=1 value=2f comment="wire load estimate"}
N 300 5340 300 5440 {lab=vss}
C {devices/lab_pin.sym} 360 5280 0 1 {name=l80 lab=p1_hold}
