Varline model bench, model amplifier compression at 10 GHz

.include setup.spice

* supply node at AC ground, the cells carry no bias current
vcc vcc 0 0

* 50 ohm source at the driven port, stepped by the setup's envelope
bdrive drive 0 v = v(envelope)*sin(2*pi*{ftest}*time)
bs1 s1 0 v = {w1}*v(drive)
bs2 s2 0 v = {w2}*v(drive)
rs1 s1 rf1 50
rs2 s2 rf2 50
xends rf1 rf2 pa pb ta tb 0 line_ends
xloads rf1 rf2 pa pb ta tb line_end_loads
xlines pa pb a1 a2 a3 a4 b1 b2 b3 b4 ta tb vcc lines

.control
pre_osdi varline_cell.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf1) v(rf2) v(s1) v(s2)
tran 1p 24n 0 1p
wrdata model_tran.txt v(rf1) v(rf2) v(s1) v(s2)
.endc
.end
