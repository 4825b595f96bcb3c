6 dB pi attenuator S-parameters
* matched pi pad, 150.48 / 37.35 / 150.48 ohm between 50 ohm ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 0 150.48
r2 p1 p2 37.35
r3 p2 0 150.48

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 400 0.1G 40G
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
