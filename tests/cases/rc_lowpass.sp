* rc_lowpass wrdata cases
* ---------------------------------------------------------------------------
* rc_lowpass.sp       RC low-pass records in wrdata format
* ---------------------------------------------------------------------------
* Run from tests/cases with ngspice -b rc_lowpass.sp. The corner is 10 kHz.

vin in  0   dc 0 ac 1 sin(0 1 10k)
r1  in  out 1k
c1  out 0   15.91549n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 1meg
wrdata rc_lowpass_ac.txt v(out) v(in)
tran 2u 300u 0 2u
wrdata rc_lowpass_tran.txt v(out) v(in)
.endc
.end
