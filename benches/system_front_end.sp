* atitherm front end at {corner}, operating point for the model
.include {header}
.include {netlist}

xbias vdda 0 ibias vdda 0 0 vpm vcasp iota vcm atitherm_bias
xcore vdda 0 vpm vcasp vbeh vbel 0 atitherm_core

vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 1u

* the OTA's bias diode stands on iota
xiota iota iota vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
op
print v(vbeh) v(vbel)
.endc
.end
