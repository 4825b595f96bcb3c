Varline model bench, cell admittance in place

.include setup.spice

* supply and pins
vsup vcc 0 {vdd}
xiref iref vcc 0 iref_source
vdir dirsrc 0 {dirlevel*vdd}
rdir dirsrc dir 1k
rmode mode 0 1k

* the macro, its ports terminated and its line ends held at DC
* The coils are left out, so the line ends meet no cell: 1 Gohm only gives them a DC path.
xmacro rf1 rf2 vcc 0 iref dir mode pa a1 a2 a3 a4 ta tb b1 b2 b3 b4 pb varline_macro
rrf1 rf1 0 50
rrf2 rf2 0 50
rpa pa 0 1g
rpb pb 0 1g
rta ta 0 1g
rtb tb 0 1g

* line node feeds at the amplifier's operating point
* 100 nH is 6.3 kohm at 10 GHz, and the reduction takes it out of the port admittance
vfa1 fa1 0 {va1}
vfa2 fa2 0 {va2}
vfa3 fa3 0 {va3}
vfa4 fa4 0 {va4}
vfb1 fb1 0 {vb1}
vfb2 fb2 0 {vb2}
vfb3 fb3 0 {vb3}
vfb4 fb4 0 {vb4}
lfa1 fa1 a1 {lfeed}
lfa2 fa2 a2 {lfeed}
lfa3 fa3 a3 {lfeed}
lfa4 fa4 a4 {lfeed}
lfb1 fb1 b1 {lfeed}
lfb2 fb2 b2 {lfeed}
lfb3 fb3 b3 {lfeed}
lfb4 fb4 b4 {lfeed}

* ports, 25 ohm as each line node sees the line
v1 p1 0 dc 0 ac 1 portnum 1 z0 25
v2 p2 0 dc 0 ac 1 portnum 2 z0 25
v3 p3 0 dc 0 ac 1 portnum 3 z0 25
v4 p4 0 dc 0 ac 1 portnum 4 z0 25
v5 p5 0 dc 0 ac 1 portnum 5 z0 25
v6 p6 0 dc 0 ac 1 portnum 6 z0 25
v7 p7 0 dc 0 ac 1 portnum 7 z0 25
v8 p8 0 dc 0 ac 1 portnum 8 z0 25
cp1 p1 a1 10n
cp2 p2 a2 10n
cp3 p3 a3 10n
cp4 p4 a4 10n
cp5 p5 b1 10n
cp6 p6 b2 10n
cp7 p7 b3 10n
cp8 p8 b4 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* line A is ports 1 to 4, line B ports 5 to 8
sp lin 1 10G 10G
wrdata cell_ac.txt S_1_1 S_5_1 S_1_5 S_5_5 S_2_2 S_6_2 S_2_6 S_6_6 S_3_3 S_7_3 S_3_7 S_7_7 S_4_4 S_8_4 S_4_8 S_8_8
.endc
.end
