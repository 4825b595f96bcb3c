Varline collector-emitter voltages in every state

.include ../spice/varline.spice
.include iref_source.spice

* supply and pins
* full forward, low forward, full reverse, low reverse, 10 us each; dir toggles at 20 us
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

* cell VCE at the end of each state
echo > vce.txt
foreach k 1 2 3 4
  let q1f = v(xdut.xcore.xf{$k}.mid) - v(xdut.xcore.xf{$k}.e1a)
  let q2f = v(xdut.b{$k}) - v(xdut.xcore.xf{$k}.mid)
  let q1r = v(xdut.xcore.xr{$k}.mid) - v(xdut.xcore.xr{$k}.e1a)
  let q2r = v(xdut.a{$k}) - v(xdut.xcore.xr{$k}.mid)
  foreach state 1 2 3 4
    let from = 10u*{$state} - 1u
    let to = 10u*{$state}
    meas tran vce_q1_f{$k}_s{$state} avg q1f from=$&from to=$&to
    meas tran vce_q2_f{$k}_s{$state} avg q2f from=$&from to=$&to
    meas tran vce_q1_r{$k}_s{$state} avg q1r from=$&from to=$&to
    meas tran vce_q2_r{$k}_s{$state} avg q2r from=$&from to=$&to
    print vce_q1_f{$k}_s{$state} vce_q2_f{$k}_s{$state} vce_q1_r{$k}_s{$state} vce_q2_r{$k}_s{$state} >> vce.txt
  end
end

* cascode headroom of the on cells
foreach k 1 2 3 4
  let q2on_f{$k}_full = vce_q2_f{$k}_s1
  let q2on_f{$k}_low = vce_q2_f{$k}_s2
  let q2on_r{$k}_full = vce_q2_r{$k}_s3
  let q2on_r{$k}_low = vce_q2_r{$k}_s4
  print q2on_f{$k}_full q2on_f{$k}_low q2on_r{$k}_full q2on_r{$k}_low >> vce.txt
end

* peak of the cells turned off by the dir toggle at 20 us
foreach k 1 2 3 4
  let q1f = v(xdut.xcore.xf{$k}.mid) - v(xdut.xcore.xf{$k}.e1a)
  let q2f = v(xdut.b{$k}) - v(xdut.xcore.xf{$k}.mid)
  meas tran peak_q1_f{$k} max q1f from=20u to=25u
  meas tran peak_q2_f{$k} max q2f from=20u to=25u
  print peak_q1_f{$k} peak_q2_f{$k} >> vce.txt
end

* bias devices, all four states
let bias_tap_follower = v(vcc) - v(xdut.tap)
let bias_divider_diode = v(xdut.xcascode.dd) - v(xdut.xcascode.dm)
let bias_on_diode = v(xdut.xcascode.on) - v(xdut.tap)
let bias_reference = v(xdut.xcore.xbias.rc) - v(xdut.xcore.xbias.re)
let bias_reference_diode = v(xdut.xcore.xbias.r) - v(xdut.xcore.xbias.rc)
meas tran bias_tap_follower_max max bias_tap_follower from=5u to=40u
meas tran bias_divider_diode_max max bias_divider_diode from=5u to=40u
meas tran bias_on_diode_max max bias_on_diode from=5u to=40u
meas tran bias_reference_max max bias_reference from=5u to=40u
meas tran bias_reference_diode_max max bias_reference_diode from=5u to=40u
print bias_tap_follower_max bias_divider_diode_max bias_on_diode_max bias_reference_max bias_reference_diode_max >> vce.txt
.endc
.end
