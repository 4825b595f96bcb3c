Unmatched L-pad S-parameters
* 100 ohm in series at port 1, 100 ohm shunt at port 2
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
rseries p1 p2 100
rshunt p2 0 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 400 0.1G 40G
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
