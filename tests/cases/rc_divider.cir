* rc_divider: test case for the raw-file reader, run by tests/test_rawfile.py with ngspice -b
* V1 -> R1 (2k) -> out, R2 (2k) and C1 to ground.
* DC gain R2/(R1+R2) = 0.5 (-6.0206 dB);
* pole 1/(2 pi (R1||R2) C1) = 1/(2 pi 1k 1.0610329 nF) = 150 kHz.
* Transient: 0.1 V peak at 2 kHz for 3 ms (6 periods); AC: 10 Hz to 10 MHz, 20 points a decade.
V1 in 0 DC 0 AC 1 SIN(0 0.1 2k)
R1 in out 2k
R2 out 0 2k
C1 out 0 1.0610329n
.control
set num_threads=1
set filetype=binary
tran 2u 3m
write rc_divider.raw v(in) v(out)
set appendwrite
ac dec 20 10 10meg
write rc_divider.raw v(in) v(out)
unset appendwrite
set filetype=ascii
setplot tran1
write rc_divider_ascii.raw v(in) v(out)
quit
.endc
.end
