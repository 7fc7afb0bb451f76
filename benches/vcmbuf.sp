* vcm buffer loop gain with its loads: hold capacitor, comparator, ota and converter in each phase

* supplies and bench references
vdd vdda 0 {vdd}
vddbuf vdda_buf 0 {vdd}
iiota iota 0 1u
vbehsrc vbeh_src 0 0.65
rbeh vbeh_src vbeh 1.6k
cbeh vbeh 0 2p
vbelsrc vbel_src 0 0.54
rbel vbel_src vbel 13k
cbel vbel 0 2p

* nb as the bias cell makes it: 1 uA into a diode of the reference's size
iibias vdda nb 1u
xref nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* static phase levels, selected by the three flags below
vphase1 s1 0 1
vphase2d s2d 0 0
vphase2v s2v 0 0
bp1 p1_src 0 v = {vdd}*v(s1)
bp1b p1b_src 0 v = {vdd}*(1-v(s1))
bpout pout_src 0 v = {vdd}*(1-v(s1))
bpoutb poutb_src 0 v = {vdd}*v(s1)
bp2d p2d_src 0 v = {vdd}*v(s2d)
bp2db p2db_src 0 v = {vdd}*(1-v(s2d))
bp2v p2v_src 0 v = {vdd}*v(s2v)
bp2vb p2vb_src 0 v = {vdd}*(1-v(s2v))
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp1e p1_src p1e 1k
rp1eb p1b_src p1eb 1k
rpout pout_src pout 1k
rpoutb poutb_src poutb 1k
rp2d p2d_src p2d 1k
rp2db p2db_src p2db 1k
rp2v p2v_src p2v 1k
rp2vb p2vb_src p2vb 1k

* digital levels: enabled, no reset, trim word 16, strobe idle
vhigh high_src 0 {vdd}
ren high_src en 1k
renb enb 0 1k
rrst rst 0 1k
rrstb high_src rstb 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 high_src trim4 1k
rratio ratio 0 1k
rratiob high_src ratiob 1k
rstrobe strobe 0 1k

* buffer with its loop broken at the inverting input
xbuf vdda_buf 0 en enb nb x vcm atitherm_bias_vcmbuf
vprobe x vcm dc 0 ac 1
iprobe 0 x dc 0 ac 0

* loads on vcm as the macro connects them
xota vdda 0 en enb iota vcm inn out atitherm_ota
xsc vdda 0 vbeh vbel inn out nint rst rstb p1 p1b p1e p1eb p2d p2db p2v p2vb pout poutb trim0 trim1 trim2 trim3 trim4 ratio ratiob atitherm_sc
xcomp vdda 0 nint vcm strobe bit bitb atitherm_comp
cw_vcm vcm 0 10f

* dc feedback for the ota in phase 2, where inn has no dc path; it is open above a few hertz
ldc out inn 1e9

.control
set num_threads=1

op
let buffer_current_ua = -i(vddbuf)*1e6
print buffer_current_ua
let vcm_v = v(vcm)
print vcm_v

* phase 1: p1 and p1e high
* each state: voltage injection, then current injection, combined by tian's formula
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(x)-ac1.v(x)*ac2.i(vprobe))+ac1.v(x)+ac2.i(vprobe)))
wrdata loop_phase1.txt loop

* phase 2 with bit 0: pout and p2d high
alter vphase1 dc=0
alter vphase2d dc=1
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac3.i(vprobe)*ac4.v(x)-ac3.v(x)*ac4.i(vprobe))+ac3.v(x)+ac4.i(vprobe)))
wrdata loop_phase2d.txt loop

* phase 2 with bit 1: pout and p2v high
alter vphase2d dc=0
alter vphase2v dc=1
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac5.i(vprobe)*ac6.v(x)-ac5.v(x)*ac6.i(vprobe))+ac5.v(x)+ac6.i(vprobe)))
wrdata loop_phase2v.txt loop

* non-overlap gap before phase 2: pout closed, bottom plates still floating
alter vphase2v dc=0
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac7.i(vprobe)*ac8.v(x)-ac7.v(x)*ac8.i(vprobe))+ac7.v(x)+ac8.i(vprobe)))
wrdata loop_gap.txt loop
rusage all
.endc
.end
