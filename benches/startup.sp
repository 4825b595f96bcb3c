Varline bias start-up from a supply ramp

.include ../spice/varline.spice
.include iref_source.spice

* supply ramp
* ramp = 0 holds the supply at vdd, so the run starts from the operating point
.param vdd=2.5 ramp=0 tramp=1u lowpower=0
vsup vsup 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
lsup vsup vcc 1n
xiref iref vsup 0 iref_source

* pins follow the supply through 1 kohm
rdir dir 0 1k
rmodelo mode 0 {1k + 1e9*lowpower}
rmodehi vsup mode {1e9 - (1e9 - 1k)*lowpower}

* ports terminated in 50 ohm
rp1 p1 0 50
rp2 p2 0 50
xdut p1 p2 vcc 0 iref dir mode varline

.save i(vsup) @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] l.xdut.xlines.xchokeb.ls#branch

.control
set num_threads=1
echo > startup.txt

* the reference runs land in plots tran1 and tran4
* full mode, held at the operating point that the gain benches solve
alterparam lowpower = 0
alterparam ramp = 0
reset
tran 50n 2u
meas tran ptat_op_m0 avg @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] from=1.5u to=2u
meas tran cell_op_m0 avg l.xdut.xlines.xchokeb.ls#branch from=1.5u to=2u

* 1us ramp from zero
alterparam ramp = 1
alterparam tramp = 1u
reset
tran 50n 31u uic
meas tran ifinal avg i(vsup) from=29u to=31u
meas tran ptat avg @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] from=29u to=31u
meas tran cell avg l.xdut.xlines.xchokeb.ls#branch from=29u to=31u
let deviation = abs(i(vsup)/ifinal - 1)
meas tran tsettle when deviation=0.02 cross=LAST
let settle_us_m0_1u = 1e6*tsettle
let ptat_ua_m0_1u = 1e6*ptat
let ptat_err_pct_m0_1u = 100*abs(ptat/tran1.ptat_op_m0 - 1)
let cell_err_pct_m0_1u = 100*abs(cell/tran1.cell_op_m0 - 1)
print settle_us_m0_1u ptat_ua_m0_1u ptat_err_pct_m0_1u cell_err_pct_m0_1u >> startup.txt

* 1ms ramp from zero
alterparam ramp = 1
alterparam tramp = 1m
reset
tran 50n 1.03m uic
meas tran ifinal avg i(vsup) from=1.028m to=1.03m
meas tran ptat avg @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] from=1.028m to=1.03m
meas tran cell avg l.xdut.xlines.xchokeb.ls#branch from=1.028m to=1.03m
let deviation = abs(i(vsup)/ifinal - 1)
meas tran tsettle when deviation=0.02 cross=LAST
let settle_us_m0_1m = 1e6*tsettle
let ptat_ua_m0_1m = 1e6*ptat
let ptat_err_pct_m0_1m = 100*abs(ptat/tran1.ptat_op_m0 - 1)
let cell_err_pct_m0_1m = 100*abs(cell/tran1.cell_op_m0 - 1)
print settle_us_m0_1m ptat_ua_m0_1m ptat_err_pct_m0_1m cell_err_pct_m0_1m >> startup.txt

* low-power mode, held at the operating point that the gain benches solve
alterparam lowpower = 1
alterparam ramp = 0
reset
tran 50n 2u
meas tran ptat_op_m1 avg @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] from=1.5u to=2u
meas tran cell_op_m1 avg l.xdut.xlines.xchokeb.ls#branch from=1.5u to=2u

* 1us ramp from zero
alterparam ramp = 1
alterparam tramp = 1u
reset
tran 50n 31u uic
meas tran ifinal avg i(vsup) from=29u to=31u
meas tran ptat avg @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] from=29u to=31u
meas tran cell avg l.xdut.xlines.xchokeb.ls#branch from=29u to=31u
let deviation = abs(i(vsup)/ifinal - 1)
meas tran tsettle when deviation=0.02 cross=LAST
let settle_us_m1_1u = 1e6*tsettle
let ptat_ua_m1_1u = 1e6*ptat
let ptat_err_pct_m1_1u = 100*abs(ptat/tran4.ptat_op_m1 - 1)
let cell_err_pct_m1_1u = 100*abs(cell/tran4.cell_op_m1 - 1)
print settle_us_m1_1u ptat_ua_m1_1u ptat_err_pct_m1_1u cell_err_pct_m1_1u >> startup.txt

* 1ms ramp from zero
alterparam ramp = 1
alterparam tramp = 1m
reset
tran 50n 1.03m uic
meas tran ifinal avg i(vsup) from=1.028m to=1.03m
meas tran ptat avg @q.xdut.xcore.xbias.xqa.qnpn13g2v[ic] from=1.028m to=1.03m
meas tran cell avg l.xdut.xlines.xchokeb.ls#branch from=1.028m to=1.03m
let deviation = abs(i(vsup)/ifinal - 1)
meas tran tsettle when deviation=0.02 cross=LAST
let settle_us_m1_1m = 1e6*tsettle
let ptat_ua_m1_1m = 1e6*ptat
let ptat_err_pct_m1_1m = 100*abs(ptat/tran4.ptat_op_m1 - 1)
let cell_err_pct_m1_1m = 100*abs(cell/tran4.cell_op_m1 - 1)
print settle_us_m1_1m ptat_ua_m1_1m ptat_err_pct_m1_1m cell_err_pct_m1_1m >> startup.txt
.endc
.end
