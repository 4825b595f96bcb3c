Varline cell model between two 25 ohm ports
* Known parameters, fed and measured as the model bench measures a cell in place:
* 100 nH feeds on both nodes and 25 ohm ports, so the reduction must return them.

.model cell varline_cell gm=50m tau=2.2p gin=0.36m cin=104f gout=0.27m cout=90f isat=9m

* feeds
lfin in 0 100n
lfout out 0 100n

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 25
v2 p2 0 dc 0 ac 1 portnum 2 z0 25
cp1 p1 in 10n
cp2 p2 out 10n
n1 in out 0 cell

.control
pre_osdi varline_cell.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 1 10G 10G
wrdata cell_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
