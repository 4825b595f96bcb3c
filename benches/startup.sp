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

* amplifier, macro at this level for its inner probes
rp1 p1 0 50
rp2 p2 0 50
xmacro p1 p2 vcc 0 iref dir mode pa a1 a2 a3 a4 ta tb b1 b2 b3 b4 pb varline_macro
xlines pa pb a1 a2 a3 a4 b1 b2 b3 b4 ta tb vcc lines

* saved nodes
* the PTAT current is read across its 2.28 kohm emitter resistor at its nominal value
.save i(vsup) v(xmacro.xcore.xbias.pe) l.xlines.xchokeb.ls#branch v(vcc) v(iref)
.save a1 a2 a3 a4 b1 b2 b3 b4
.save xmacro.xcore.xf1.mid xmacro.xcore.xf2.mid xmacro.xcore.xf3.mid xmacro.xcore.xf4.mid
.save xmacro.xcore.xr1.mid xmacro.xcore.xr2.mid xmacro.xcore.xr3.mid xmacro.xcore.xr4.mid
.save xmacro.xcore.xf1.e1a xmacro.xcore.xf2.e1a xmacro.xcore.xf3.e1a xmacro.xcore.xf4.e1a
.save xmacro.xcore.xr1.e1a xmacro.xcore.xr2.e1a xmacro.xcore.xr3.e1a xmacro.xcore.xr4.e1a
.save xmacro.tap xmacro.xcascode.tc xmacro.xcascode.dd xmacro.xcascode.dm xmacro.xcascode.on
.save xmacro.xcore.xbias.rc xmacro.xcore.xbias.re xmacro.xcore.xbias.r xmacro.xcore.xbias.p
.save xmacro.xcore.xbias.em xmacro.xcore.xbias.pa xmacro.xcore.xbias.pb xmacro.xcore.xbias.vb xmacro.xcore.xbias.hc

.control
set num_threads=1
echo > startup.txt

* each mode: its operating point, then a 1 us and a 1 ms ramp from zero
foreach mode 0 1
  alterparam lowpower = $mode
  alterparam ramp = 0
  reset
  tran 50n 2u
  meas tran ptat_op avg v(xmacro.xcore.xbias.pe) from=1.5u to=2u
  meas tran cell_op avg l.xlines.xchokeb.ls#branch from=1.5u to=2u
  set ptat_op = "$&ptat_op"
  set cell_op = "$&cell_op"

  foreach speed 1u 1m
    alterparam ramp = 1
    alterparam tramp = $speed
    reset
    let stop = $speed + 30u
    let settled = stop - 2u
    set stop = "$&stop"
    set settled = "$&settled"

    * step limit
    * The 1 ms ramp is stepped at up to 250 ns, a four-thousandth of the ramp, because the bias
    * follows it slowly and the timestep control still refines the start-up. A coarser step can
    * leave the 2 us settled window without a point, and its measures then fail, and at 1 us the
    * drawn macro's run at fast_hot stops with a timestep too small.
    let tmax = 50n
    if $speed > 10u
      let tmax = $speed/4000
    end
    set tmax = "$&tmax"
    tran 50n $stop 0 $tmax uic

    * settling and the bias state at the end of the ramp
    meas tran ifinal avg i(vsup) from=$settled to=$stop
    meas tran ptat avg v(xmacro.xcore.xbias.pe) from=$settled to=$stop
    meas tran cell avg l.xlines.xchokeb.ls#branch from=$settled to=$stop
    let deviation = abs(i(vsup)/ifinal - 1)
    meas tran tsettle when deviation=0.02 cross=LAST
    let settle_us_m{$mode}_{$speed} = 1e6*tsettle
    let ptat_ua_m{$mode}_{$speed} = 1e6*ptat/2280
    let ptat_err_pct_m{$mode}_{$speed} = 100*abs(ptat/$ptat_op - 1)
    let cell_err_pct_m{$mode}_{$speed} = 100*abs(cell/$cell_op - 1)
    print settle_us_m{$mode}_{$speed} ptat_ua_m{$mode}_{$speed} ptat_err_pct_m{$mode}_{$speed} cell_err_pct_m{$mode}_{$speed} >> startup.txt

    * cell VCE over the ramp, spelled out because signoff rewrites only literal probe paths
    let q1f1 = v(xmacro.xcore.xf1.mid) - v(xmacro.xcore.xf1.e1a)
    let q2f1 = v(b1) - v(xmacro.xcore.xf1.mid)
    let q1r1 = v(xmacro.xcore.xr1.mid) - v(xmacro.xcore.xr1.e1a)
    let q2r1 = v(a1) - v(xmacro.xcore.xr1.mid)
    let q1f2 = v(xmacro.xcore.xf2.mid) - v(xmacro.xcore.xf2.e1a)
    let q2f2 = v(b2) - v(xmacro.xcore.xf2.mid)
    let q1r2 = v(xmacro.xcore.xr2.mid) - v(xmacro.xcore.xr2.e1a)
    let q2r2 = v(a2) - v(xmacro.xcore.xr2.mid)
    let q1f3 = v(xmacro.xcore.xf3.mid) - v(xmacro.xcore.xf3.e1a)
    let q2f3 = v(b3) - v(xmacro.xcore.xf3.mid)
    let q1r3 = v(xmacro.xcore.xr3.mid) - v(xmacro.xcore.xr3.e1a)
    let q2r3 = v(a3) - v(xmacro.xcore.xr3.mid)
    let q1f4 = v(xmacro.xcore.xf4.mid) - v(xmacro.xcore.xf4.e1a)
    let q2f4 = v(b4) - v(xmacro.xcore.xf4.mid)
    let q1r4 = v(xmacro.xcore.xr4.mid) - v(xmacro.xcore.xr4.e1a)
    let q2r4 = v(a4) - v(xmacro.xcore.xr4.mid)
    foreach k 1 2 3 4
      meas tran ramp_q1_f{$k}_m{$mode}_{$speed} max q1f{$k}
      meas tran ramp_q2_f{$k}_m{$mode}_{$speed} max q2f{$k}
      meas tran ramp_q1_r{$k}_m{$mode}_{$speed} max q1r{$k}
      meas tran ramp_q2_r{$k}_m{$mode}_{$speed} max q2r{$k}
      print ramp_q1_f{$k}_m{$mode}_{$speed} ramp_q2_f{$k}_m{$mode}_{$speed} ramp_q1_r{$k}_m{$mode}_{$speed} ramp_q2_r{$k}_m{$mode}_{$speed} >> startup.txt
    end

    * bias devices over the ramp, as in the vce bench
    let tap_follower = v(xmacro.xcascode.tc) - v(xmacro.tap)
    let divider_diode = v(xmacro.xcascode.dd) - v(xmacro.xcascode.dm)
    let divider_lower = v(xmacro.xcascode.dm)
    let on_diode = v(xmacro.xcascode.on) - v(xmacro.tap)
    let reference = v(xmacro.xcore.xbias.rc) - v(xmacro.xcore.xbias.re)
    let reference_diode = v(xmacro.xcore.xbias.r) - v(xmacro.xcore.xbias.rc)
    let iref_diodes = v(iref)
    let mirror = v(xmacro.xcore.xbias.p) - v(xmacro.xcore.xbias.em)
    let ptat_diode = v(xmacro.xcore.xbias.pa)
    let ptat_pair = v(xmacro.xcore.xbias.pb) - v(xmacro.xcore.xbias.pe)
    let ptat_output = v(xmacro.xcore.xbias.p)
    let helper = v(xmacro.xcore.xbias.hc) - v(xmacro.xcore.xbias.vb)
    foreach device tap_follower divider_diode divider_lower on_diode reference reference_diode
      meas tran ramp_bias_{$device}_m{$mode}_{$speed} max {$device}
      print ramp_bias_{$device}_m{$mode}_{$speed} >> startup.txt
    end
    foreach device iref_diodes mirror ptat_diode ptat_pair ptat_output helper
      meas tran ramp_biasv_{$device}_m{$mode}_{$speed} max {$device}
      print ramp_biasv_{$device}_m{$mode}_{$speed} >> startup.txt
    end
  end
end
.endc
.end
