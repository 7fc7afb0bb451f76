* atitherm macro: six leaves and the pin buffers

.subckt atitherm_inbuf vdda vss in out outb
* long channels keep the leakage at ff and 105 C low; the second stage is twice as strong
xn1 outb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=2.0 ps=2.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xp1 outb in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xp2 out outb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* wire loads
cw_outb outb vss 2f
cw_out out vss 5f
.ends

.subckt atitherm_macro vdda vss ibias clk en boost rst_int trim0 trim1 trim2 trim3 trim4 bit ratio

* pin buffers
xbuf_clk vdda vss clk clk_i clk_ib atitherm_inbuf
xbuf_en vdda vss en en_i en_ib atitherm_inbuf
xbuf_boost vdda vss boost boost_i boost_ib atitherm_inbuf
xbuf_rst vdda vss rst_int rst_i rst_ib atitherm_inbuf
xbuf_trim0 vdda vss trim0 trim0_i trim0_ib atitherm_inbuf
xbuf_trim1 vdda vss trim1 trim1_i trim1_ib atitherm_inbuf
xbuf_trim2 vdda vss trim2 trim2_i trim2_ib atitherm_inbuf
xbuf_trim3 vdda vss trim3 trim3_i trim3_ib atitherm_inbuf
xbuf_trim4 vdda vss trim4 trim4_i trim4_ib atitherm_inbuf
xbuf_ratio vdda vss ratio ratio_i ratio_ib atitherm_inbuf
xbuf_bit vdda vss bit_i bit bit_ob atitherm_inbuf

* front end
xbias vdda vss ibias en_i en_ib boost_i vpm vcasp iota vcm atitherm_bias
xcore vdda vss vpm vcasp vbeh vbel en_ib atitherm_core

* converter
xota vdda vss en_i en_ib iota vcm inn out atitherm_ota
xsc vdda vss vbeh vbel inn out nint rst_i rst_ib p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb
+ trim0_i trim1_i trim2_i trim3_i trim4_i ratio_i ratio_ib atitherm_sc
* the comparator reads Cint's own plate, which holds the integrator state once pout opens
xcomp vdda vss nint vcm strobe bit_i bit_ib atitherm_comp
xclk vdda vss clk_i en_i bit_i p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb strobe atitherm_clkgen

* wire loads between the leaves
cw_vpm vpm vss 10f
cw_vcasp vcasp vss 10f
cw_vbeh vbeh vss 8f
cw_vbel vbel vss 8f
cw_iota iota vss 5f
cw_vcm vcm vss 10f
cw_inn inn vss 5f
cw_out out vss 8f
cw_nint nint vss 5f
cw_strobe strobe vss 5f
cw_bit bit_i vss 5f
cw_ratio ratio_i vss 5f
cw_ratiob ratio_ib vss 5f
.ends
