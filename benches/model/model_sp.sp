Varline model bench, model amplifier at 10 GHz

.include setup.spice

* supply node at AC ground, the cells carry no bias current
vcc vcc 0 0

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xends p1 p2 pa pb ta tb 0 line_ends
xloads p1 p2 pa pb ta tb line_end_loads
xlines pa pb a1 a2 a3 a4 b1 b2 b3 b4 ta tb vcc lines

.control
pre_osdi varline_cell.osdi
set num_threads=1
sp lin 1 10G 10G
print S_2_1 S_1_2
.endc
.end
