Varline gain drift over supply and temperature

.include ../spice/varline.spice
.include iref_source.spice

* supply and pins
.param vdd=2.5
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
rdirlo dir 0 1k
rdirhi vsup dir 1g
rmode mode 0 1k

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vcc 0 iref dir mode varline

.control
set num_threads=1

* gain at the corner
sp lin 3 9.9G 10.1G
let corner_fwd = db(S_2_1)[1]
alter rdirlo = 1e9
alter rdirhi = 1e3
sp lin 3 9.9G 10.1G
let corner_rev = db(S_1_2)[1]

* gain at 2.5 V and 27 C
option temp=27
alter vsup dc = 2.5
sp lin 3 9.9G 10.1G
let nominal_rev = db(S_1_2)[1]
alter rdirlo = 1e3
alter rdirhi = 1e9
sp lin 3 9.9G 10.1G
let nominal_fwd = db(S_2_1)[1]

* deviation
* each sp run is its own plot, sp1 to sp4
let dev_fwd_db = abs(sp1.corner_fwd - sp4.nominal_fwd)
let dev_rev_db = abs(sp2.corner_rev - sp3.nominal_rev)
print dev_fwd_db dev_rev_db
.endc
.end
