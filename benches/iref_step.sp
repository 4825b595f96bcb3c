Varline response to a reference current step, with capacitance on the iref pin

.include ../spice/varline.spice
.include iref_source.spice

* supply, pins and the user's reference
* full mode, forward
.param vdd=2.5 cpin=0
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
rdir dir 0 1k
rmode mode 0 1k

* reference step, 100 to 110 uA at 5 us
* A second pMOS mirror of the same size as the user's switches on with its own input current,
* so the pin sees the real edge of a mirror output rather than an ideal source.
istep sd 0 pulse(0 10u 5u 10n 10n 1 2)
xmsd sd sd vsup vsup sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
xmso iref sd vsup vsup sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u

* pin capacitance
cpin iref 0 {cpin}

* amplifier, ports terminated
rp1 p1 0 50
rp2 p2 0 50
xdut p1 p2 vcc 0 iref dir mode varline

.save i(vsup)

.control
set num_threads=1
echo > iref_step.txt

* run once for each pin capacitance, in pF
foreach cap 0 10 50
  alterparam cpin = {$cap}p
  reset
  tran 5n 15u

  * measure the supply current before the step and once it has settled
  let isupply = -i(vsup)
  meas tran before_c{$cap}p avg isupply from=4u to=5u
  meas tran after_c{$cap}p avg isupply from=13u to=15u
  let step = after_c{$cap}p - before_c{$cap}p

  * find the last exit from the 1 % band and the peak past the final value
  let deviation = abs((isupply - after_c{$cap}p)/step)
  meas tran exit_c{$cap}p when deviation=0.01 cross=LAST from=5u
  meas tran peak_c{$cap}p max isupply from=5u to=15u
  let settle_us_c{$cap}p = 1e6*(exit_c{$cap}p - 5u)
  let overshoot_pct_c{$cap}p = 100*(peak_c{$cap}p - after_c{$cap}p)/step
  let step_ma_c{$cap}p = 1e3*step
  print settle_us_c{$cap}p overshoot_pct_c{$cap}p step_ma_c{$cap}p
  print settle_us_c{$cap}p overshoot_pct_c{$cap}p >> iref_step.txt
end
.endc
.end
