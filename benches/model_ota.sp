* atitherm ota low-frequency gain at vcm for the error model, at {corner}
.include {header}
.include {netlist}

* supplies and reference
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 1u

* the ota on its own bias and vcm
xbias vdda 0 ibias vdda 0 0 vpm vcasp iota vcm atitherm_bias
xcore vdda 0 vpm vcasp vbeh vbel 0 atitherm_core
xota vdda 0 vdda 0 iota vcm inn out atitherm_ota

* unity feedback at dc through a large inductor, driven through a large capacitor at 1 Hz
lfeedback out inn 1e12
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
option temp=0
ac lin 1 1 1
let gain = mag(v(out))/mag(v(inn))
print gain
option temp=105
ac lin 1 1 1
let gain = mag(v(out))/mag(v(inn))
print gain
rusage all
.endc

.end
