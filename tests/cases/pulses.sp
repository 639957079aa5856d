two pulse trains for the measurement tests
va a 0 pulse(0 1.2 0 50p 50p 300p 1n)
vb b 0 pulse(0 1.2 123p 50p 50p 450p 1n)
.control
set num_threads=1
tran 100p 60n
wrdata pulses.txt v(a) v(b)
.endc
.end
