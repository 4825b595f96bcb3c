* Varline cascode base bias

.subckt cascode_bias dirx dirb cbf cbr tap vcc gnd

* half-supply divider
* equal legs over two diodes put the follower base at vcc/2 + VBE
xrtop vcc fb gnd rppd w=0.5u l=19u
xrbot fb dd gnd rppd w=0.5u l=19u
xqd1 dd dd dm gnd npn13G2
xqd2 dm dm gnd gnd npn13G2

* tap follower
* ten emitters at 40 uA each match the diodes' current density at tt
xqt1 vcc fb tap gnd npn13G2
xqt2 vcc fb tap gnd npn13G2
xqt3 vcc fb tap gnd npn13G2
xqt4 vcc fb tap gnd npn13G2
xqt5 vcc fb tap gnd npn13G2
xqt6 vcc fb tap gnd npn13G2
xqt7 vcc fb tap gnd npn13G2
xqt8 vcc fb tap gnd npn13G2
xqt9 vcc fb tap gnd npn13G2
xqt10 vcc fb tap gnd npn13G2
xrpull tap gnd gnd rppd w=1u l=12u

* tap decoupling
* 96 pF is 24 times the 4 pF of cascode bases that a set dumps into the tap when it turns off
xct1 tap gnd cap_cmim w=73u l=73u
xct2 tap gnd cap_cmim w=73u l=73u
xct3 tap gnd cap_cmim w=73u l=73u
xct4 tap gnd cap_cmim w=73u l=73u
xct5 tap gnd cap_cmim w=73u l=73u
xct6 tap gnd cap_cmim w=73u l=73u
xct7 tap gnd cap_cmim w=73u l=73u
xct8 tap gnd cap_cmim w=73u l=73u
xct9 tap gnd cap_cmim w=73u l=73u
xct10 tap gnd cap_cmim w=73u l=73u
xct11 tap gnd cap_cmim w=73u l=73u
xct12 tap gnd cap_cmim w=73u l=73u

* on level one VBE above the tap
* 2 kohm still passes 100 uA at 2.3 V and -40 C, over twice the on set's base current
xron vcc on gnd rppd w=0.5u l=3.8u
xqon on on tap gnd npn13G2
xcon1 on gnd cap_cmim w=57.7u l=57.7u
xcon2 on gnd cap_cmim w=57.7u l=57.7u

* forward rail
* a pMOS passes the 2.1 V on level, an nMOS and pMOS pair passes the tap
xmpf on dirx cbf vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmnft cbf dirx tap gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpft cbf dirb tap vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xccf cbf gnd cap_cmim w=36.5u l=36.5u

* reverse rail
xmpr on dirb cbr vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmnrt cbr dirb tap gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmprt cbr dirx tap vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xccr cbr gnd cap_cmim w=36.5u l=36.5u

* estimated wire loads
cwtap tap gnd 50f
cwcbf cbf gnd 40f
cwcbr cbr gnd 40f
.ends cascode_bias
