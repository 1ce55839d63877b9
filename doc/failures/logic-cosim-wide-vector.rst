d_cosim output bits above 31 read the wrong bits
================================================

The first ngspice run of the SAR through d_cosim showed the code, done, enable and
strobe outputs stuck at the values of sel_b bits 0 to 19, while sel_b itself was right.
The Verilator shim that ``ngspice vlnggen`` compiles tests each output bit with
``1 << i`` on an int, so for the 52-bit output vector the shift wraps modulo 32 and bit
32 reads bit 0.

``make logic`` now copies the shim sources from the ngspice installation into
``build/logic/vlnggen``, widens the shifts to 64 bits, and puts that folder first in
ngspice's ``sourcepath`` before it runs vlnggen. The recipe fails unless the build log
shows the patched folder on the include path. The d_cosim testbench
(``tests/cases/logic_cosim.sp``) checks the code, done, enable and strobe timing, so a
return of the fault fails the measurement tests.
