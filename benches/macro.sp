Varline macro tap and supply current

.include ../spice/varline.spice
.include iref_source.spice

* supply and pins, full mode, forward
.param vdd=2.5
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
rdir dir 0 1k
rmode mode 0 1k

* amplifier, macro at this level for its tap
rp1 p1 0 50
rp2 p2 0 50
xmacro p1 p2 vcc 0 iref dir mode pa a1 a2 a3 a4 ta tb b1 b2 b3 b4 pb varline_macro
xlines pa pb a1 a2 a3 a4 b1 b2 b3 b4 ta tb vcc lines

.control
set num_threads=1
tran 20n 10u
meas tran tap_v avg v(xmacro.tap) from=8u to=10u
meas tran supply avg i(vsup) from=8u to=10u
let supply_ma = -1e3*supply
print tap_v supply_ma
.endc
.end
