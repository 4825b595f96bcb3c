Varline noise figure, full mode

.include ../spice/varline.spice
.include iref_source.spice

* forward amplifier, dir low
* the source resistor is at 290 K at any circuit temperature, the load is noiseless
.param vdd=2.5
vsupf vsupf 0 {vdd}
lsupf vsupf vccf 1n
xireff ireff vsupf 0 iref_source
rdirf dirf 0 1k
rmodef modef 0 1k
vsrcf srcf 0 dc 0 ac 1
rsrcf srcf inf 50 temp=-10.15
rloadf outf 0 50 noisy=0
xfwd inf outf vccf 0 ireff dirf modef varline

* reverse amplifier, dir high
vsupr vsupr 0 {vdd}
lsupr vsupr vccr 1n
xirefr irefr vsupr 0 iref_source
rdirr vsupr dirr 1k
rmoder moder 0 1k
vsrcr srcr 0 dc 0 ac 1
rsrcr srcr inr 50 temp=-10.15
rloadr outr 0 50 noisy=0
xrev outr inr vccr 0 irefr dirr moder varline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 2 to 20 GHz in 1 GHz steps
* Keep 10 GHz on the grid, because the post step reports every figure there and would
* interpolate between points otherwise. A swept noise analysis ends on its integrated
* noise plot, so setplot previous goes back to the spectra before each wrdata.

* forward
noise v(outf) vsrcf lin 19 2G 20G 1
setplot previous
wrdata noise_dir0.txt all

* reverse
noise v(outr) vsrcr lin 19 2G 20G 1
setplot previous
wrdata noise_dir1.txt all
.endc
.end
