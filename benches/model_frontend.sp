* atitherm front end over temperature for the error model, unloaded, at {corner}
.include {header}
.include {netlist}

* supplies and reference
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 1u

* core and bias, enabled and without boost
xbias vdda 0 ibias vdda 0 0 vpm vcasp iota vcm atitherm_bias
xcore vdda 0 vpm vcasp vbeh vbel 0 atitherm_core

* next-stage loads on the bias outputs: the OTA's bias diode on iota, its input gate on vcm
xiota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xgota 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16

* noise input for .noise, no signal
iinj 0 vpm dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

dc temp 0 105 1
wrdata model_frontend_sweep.txt v(vbeh) v(vbel)

* sampled noise of the diode nodes at both ends of the range
option temp=0
noise v(vbeh) iinj dec 20 1k 1g
setplot noise1
wrdata model_noise_high_cold.txt onoise_spectrum
noise v(vbel) iinj dec 20 1k 1g
setplot noise3
wrdata model_noise_low_cold.txt onoise_spectrum
option temp=105
noise v(vbeh) iinj dec 20 1k 1g
setplot noise5
wrdata model_noise_high_hot.txt onoise_spectrum
noise v(vbel) iinj dec 20 1k 1g
setplot noise7
wrdata model_noise_low_hot.txt onoise_spectrum
rusage all
.endc

.end
