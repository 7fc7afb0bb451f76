* atitherm_sc, extracted by Magic
.subckt atitherm_sc vdda vss vbeh vbel inn out nint rst rstb p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb trim0 trim1 trim2
+ trim3 trim4 ratio ratiob
X0 bt1 p1b xtrim1_ra vdda sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 inn bdr sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 inn bt3 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X10 inn bv sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X11 inn bdc sky130_fd_pr__cap_mim_m3_1 l=9.85
+ w=9.85
X12 inn nint sky130_fd_pr__cap_mim_m3_1 l=14.85 w=19.85
Cw0 bdc bdr 4.49419e-14
.ends
