filter network of known values with a leak, for the model tests
* r 16 kohm, c1 45 pf, c2 6 pf, 2 gohm of leak, held through 10 megohm as the fitting deck holds its node
r1 cp c1 16k
c1 c1 0 45p
c2 cp 0 6p
rleak cp 0 2g
rhold cp 0 10meg
iac 0 cp dc 0 ac 1
.control
set num_threads=1
ac dec 10 1k 10meg
let zr = real(v(cp))
let zi = imag(v(cp))
wrdata lf_ac.txt zr zi
.endc
.end
