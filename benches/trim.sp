atitherm trim sweep of the converter at the corner's temperature
.include packet_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)

foreach word 0 14 16 18 31
  alterparam trim=$word
  reset
  tran 2n 38u
  set file = trim_{$word}.txt
  wrdata $file v(clk) v(bit) v(rst_int) v(xdut.nint) v(xdut.vcm) v(vbeh_ref) v(vbel_ref)
  destroy all
end
rusage all
.endc

.end
