* measurement test case: two 50 MHz sines, the second 1 ns late, written as a raw file
* (tests/test_measure.py runs this deck and checks the reader and the edge finder against it)
va a 0 sin(0.9 0.9 50meg 0 0 0)
vb b 0 sin(0.9 0.9 50meg 1n 0 0)
r1 a 0 1k
r2 b 0 1k
.options method=trap
.control
tran 10p 200n 0 20p
write two_sines.raw v(a) v(b) i(va)
.endc
.end
