series 50 ohm between two 50 ohm ports
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Rseries in out 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
sp lin 5 1e8 2e10
wrdata series_50ohm_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
