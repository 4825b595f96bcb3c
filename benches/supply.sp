Varline supply current in both modes and directions

.include ../spice/varline.spice
.include iref_source.spice

* supply and pins
* dir and mode step through the four states, 10 us each, with 10 ns edges
.param vdd=2.5
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
vdir dirs 0 pwl(0 0 20u 0 20.01u {vdd})
vmode modes 0 pwl(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0 30u 0 30.01u {vdd})
rdir dirs dir 1k
rmode modes mode 1k

* ports terminated in 50 ohm
rp1 p1 0 50
rp2 p2 0 50
xdut p1 p2 vcc 0 iref dir mode varline

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20n 40u

* supply current at the end of each state
meas tran ifull_fwd avg i(vsup) from=8u to=10u
meas tran ilow_fwd avg i(vsup) from=18u to=20u
meas tran ifull_rev avg i(vsup) from=28u to=30u
meas tran ilow_rev avg i(vsup) from=38u to=40u
meas tran viref_full avg v(iref) from=8u to=10u
meas tran vsupply avg v(vsup) from=8u to=10u
let ratio_fwd = ilow_fwd/ifull_fwd
let ratio_rev = ilow_rev/ifull_rev
let power_fwd_mw = -1e3*vsupply*ifull_fwd
let power_rev_mw = -1e3*vsupply*ifull_rev
let current_full_ma = -1e3*ifull_fwd
let current_low_ma = -1e3*ilow_fwd
let viref_v = viref_full
let iref_room_v = vsupply - viref_full
print ratio_fwd ratio_rev power_fwd_mw power_rev_mw current_full_ma current_low_ma viref_v iref_room_v
print ratio_fwd ratio_rev > ratios.txt
.endc
.end
