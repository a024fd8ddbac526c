rc low-pass with its corner at 1 kHz
Vdrive in 0 dc 0 ac 1
Rseries in out 1k
Cshunt out 0 159.1549431n  ; 1/(2 pi 1 kHz 1 kohm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 3 500 1500
wrdata rc_lowpass_ac.txt v(out) v(in)
.endc
.end
