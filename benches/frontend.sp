atitherm front end noise and mirror-gate response

* supplies and reference
vdda vdda 0 {vdd}
vss vss 0 0
ibias vdda ibias dc 1u

* enable held high through kit inverters
.subckt bench_inv in out vdd gnd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xn out in gnd gnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=2.46 ps=2.46
.ends

ven enin 0 dc {vdd}
xen1 enin enb vdda vss bench_inv
xen2 enb en vdda vss bench_inv
vboost boost 0 dc 0

* device under test
xbias vdda vss ibias en enb boost vpm vcasp iota vcm atitherm_bias
xcore vdda vss vpm vcasp vbeh vbel enb atitherm_core

* ac current into the mirror gate
iinj 0 vpm dc 0 ac 1

* next-stage loads
* the sampling capacitors are left off the diode nodes, since they only add to Cout and
* leaving them off makes noise and peaking read high
xiota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xgota vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
print v(vbeh) v(vbel) v(vpm) v(vcasp) v(vcm) v(iota) i(vdda)
wrdata frontend_op.txt v(vbeh) v(vbel) v(vpm) v(vcasp) v(vcm) i(vdda)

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
rusage all
.endc

.end
