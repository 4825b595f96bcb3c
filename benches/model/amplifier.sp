Varline model bench, transistor amplifier at 10 GHz

.include setup.spice

* supply and pins
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
vdir dirsrc 0 {dirlevel*vdd}
rdir dirsrc dir 1k
rmode mode 0 1k

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vcc 0 iref dir mode varline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, line node bias
op
wrdata amplifier_op.txt all
print v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4)
print v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4)

* gain
sp lin 1 10G 10G
print S_2_1 S_1_2
.endc
.end
