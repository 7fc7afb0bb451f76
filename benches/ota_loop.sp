* ota loop gain with kit capacitors for its switched-capacitor load, both phases and the gap before phase 2

* supplies and bench references
vdd vdda 0 {vdd}
iiota iota 0 1u
vhigh high 0 {vdd}
ren high en 1k
renb enb 0 1k
vcmsrc vcm_src 0 0.9
rcm vcm_src vcm 10k
cvcm vcm 0 2p

* diode nodes behind the plate switches
vbehsrc vbeh_src 0 0.65
rbeh vbeh_src vbeh 1.6k
cbeh vbeh 0 2p
vbelsrc vbel_src 0 0.54
rbel vbel_src vbel 13k
cbel vbel 0 2p

* loop broken at the inverting input
xota vdda 0 en enb iota vcm x out atitherm_ota
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0

* the vbe unit, five dvbe units and cint, each a 9.85 um mim of about 200 fF
xcv y plate_v sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd1 y plate_d sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd2 y plate_d sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd3 y plate_d sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd4 y plate_d sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd5 y plate_d sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci1 y int sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci2 y int sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xci3 y int sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* switches as their on resistance, opened by a gigaohm
rp1e out y 1k
rpout out int 1e9
rplate_v plate_v vbeh 1k
rplate_d plate_d vbel 1k
rfloat_v plate_v 0 1e9
rfloat_d plate_d 0 1e9
rfloat_int int 0 1e9

* dc feedback for phase 2, where inn has no dc path; it is open above a few hertz
ldc out y 1e9

.control
set num_threads=1

op
let ota_current_ua = -i(vdd)*1e6
print ota_current_ua

* phase 1: unity feedback, every plate driven, cint floating
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(x)-ac1.v(x)*ac2.i(vprobe))+ac1.v(x)+ac2.i(vprobe)))
wrdata loop_phase1.txt loop

* phase 2 with bit 0: cint in feedback, the dvbe plates driven
alter rp1e resistance=1e9
alter rpout resistance=1k
alter rplate_v resistance=1e9
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac3.i(vprobe)*ac4.v(x)-ac3.v(x)*ac4.i(vprobe))+ac3.v(x)+ac4.i(vprobe)))
wrdata loop_phase2d.txt loop

* phase 2 with bit 1: the vbe plate driven
alter rplate_v resistance=1k
alter rplate_d resistance=1e9
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac5.i(vprobe)*ac6.v(x)-ac5.v(x)*ac6.i(vprobe))+ac5.v(x)+ac6.i(vprobe)))
wrdata loop_phase2v.txt loop

* gap before phase 2: cint in feedback, every plate floating
alter rplate_v resistance=1e9
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let loop = -1/(1-1/(2*(ac7.i(vprobe)*ac8.v(x)-ac7.v(x)*ac8.i(vprobe))+ac7.v(x)+ac8.i(vprobe)))
wrdata loop_gap.txt loop
.endc
.end
