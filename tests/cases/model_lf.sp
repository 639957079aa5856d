filter network of known values for the model tests
* r 8 kohm, c1 90 pf, c2 3 pf, held through 10 megohm as the fitting deck holds its node
r1 cp c1 8k
c1 c1 0 90p
c2 cp 0 3p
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
