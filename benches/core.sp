atitherm core noise with bench bias

* supplies and reference
vdda vdda 0 {vdd}
vss vss 0 0
iref vdda nref dc 1u

* bias from the bench, sized as in the bias cell
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xnpm1 vpm nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xnpm2 vpm nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xncp vcasp nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpcp vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8 w=5.5 l=20 nf=1 ad=1.595 as=1.595 pd=12.16 ps=12.16

* device under test
xcore vdda vss vpm vcasp vbeh vbel vss atitherm_core

* ac current into the mirror gate
iinj 0 vpm dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
print v(vbeh) v(vbel) v(vpm) v(vcasp) i(vdda)

* noise per diode node
noise v(vbeh) iinj dec 50 1k 1g
setplot noise1
wrdata noise_high.txt onoise_spectrum
noise v(vbel) iinj dec 50 1k 1g
setplot noise3
wrdata noise_low.txt onoise_spectrum

* mirror-gate to diode-node response
ac dec 50 1k 1g
let high = mag(v(vbeh))
let low = mag(v(vbel))
wrdata gate_response.txt high low
.endc

.end
