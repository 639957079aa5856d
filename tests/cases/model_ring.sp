square wave of 1.25 ns period for the model tests, as a ring run writes it
va out 0 pulse(0 1.2 0.3n 40p 40p 585p 1.25n)
.control
set num_threads=1
tran 20p 12n
wrdata ring_b3_v50.txt v(out)
.endc
.end
