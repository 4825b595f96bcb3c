Varline model bench, transistor amplifier compression at 10 GHz

.include setup.spice

* supply and pins
vsup vsup 0 {vdd}
lsup vsup vcc 1n
xiref iref vsup 0 iref_source
vdir dirsrc 0 {dirlevel*vdd}
rdir dirsrc dir 1k
rmode mode 0 1k

* 50 ohm source at the driven port, stepped by the setup's envelope
bdrive drive 0 v = v(envelope)*sin(2*pi*10e9*time)
bs1 s1 0 v = {w1}*v(drive)
bs2 s2 0 v = {w2}*v(drive)
rs1 s1 rf1 50
rs2 s2 rf2 50
xdut rf1 rf2 vcc 0 iref dir mode varline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ports and cell nodes, by their extracted names
save v(rf1) v(rf2) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4)
+ v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xmacro.xcore_xf1_mid) v(xdut.xmacro.xcore_xf2_mid)
+ v(xdut.xmacro.xcore_xf3_mid) v(xdut.xmacro.xcore_xf4_mid) v(xdut.xmacro.xcore_xr1_mid) v(xdut.xmacro.xcore_xr2_mid) v(xdut.xmacro.xcore_xr3_mid) v(xdut.xmacro.xcore_xr4_mid)
+ v(xdut.xmacro.xcore_xf1_e1a) v(xdut.xmacro.xcore_xf2_e1a) v(xdut.xmacro.xcore_xf3_e1a) v(xdut.xmacro.xcore_xf4_e1a) v(xdut.xmacro.xcore_xr1_e1a) v(xdut.xmacro.xcore_xr2_e1a)
+ v(xdut.xmacro.xcore_xr3_e1a) v(xdut.xmacro.xcore_xr4_e1a)
tran 1p 51n 0 1p
wrdata amplifier_tran.txt v(rf1) v(rf2) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4)
+ v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.xmacro.xcore_xf1_mid) v(xdut.xmacro.xcore_xf2_mid)
+ v(xdut.xmacro.xcore_xf3_mid) v(xdut.xmacro.xcore_xf4_mid) v(xdut.xmacro.xcore_xr1_mid) v(xdut.xmacro.xcore_xr2_mid) v(xdut.xmacro.xcore_xr3_mid) v(xdut.xmacro.xcore_xr4_mid)
+ v(xdut.xmacro.xcore_xf1_e1a) v(xdut.xmacro.xcore_xf2_e1a) v(xdut.xmacro.xcore_xf3_e1a) v(xdut.xmacro.xcore_xf4_e1a) v(xdut.xmacro.xcore_xr1_e1a) v(xdut.xmacro.xcore_xr2_e1a)
+ v(xdut.xmacro.xcore_xr3_e1a) v(xdut.xmacro.xcore_xr4_e1a)
.endc
.end
