Varline S-parameters, low-power mode

.include ../spice/varline.spice
.include iref_source.spice

* supply and pins
.param vdd=2.5
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
* pins held low or high through 1 kohm
rdirlo dir 0 1k
rdirhi vsup dir 1g
rmodelo mode 0 1g
rmodehi vsup mode 1k

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vcc 0 iref dir mode varline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* forward
sp lin 400 0.1G 40G
wrdata sp_dir0.txt S_1_1 S_2_1 S_1_2 S_2_2

* reverse
alter rdirlo = 1e9
alter rdirhi = 1e3
sp lin 400 0.1G 40G
wrdata sp_dir1.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
