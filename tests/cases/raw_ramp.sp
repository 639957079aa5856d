ramp and step written as a binary raw file, for the raw reader's tests
v1 ramp 0 pwl(0 0 1u 1)
v2 step 0 pwl(0 0 0.5u 0 0.5001u 0.25 1u 0.25)
r1 ramp 0 1k
r2 step 0 1k
.tran 10n 1u
.control
set num_threads=1
run
set filetype=binary
write raw_ramp.raw
.endc
.end
