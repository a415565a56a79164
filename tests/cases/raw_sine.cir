Raw-file reader case: a 2 GHz cosine of 0.75 V and a 10 mA current
vsig sig 0 sin(0 0.75 2g 0 0 90)
rsig sig 0 75
.tran 5p 3n
.control
set num_threads=1
run
set filetype=binary
write sine.raw v(sig) i(vsig)
.endc
.end
