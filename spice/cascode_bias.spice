* Varline cascode base bias

.subckt cascode_bias cdf cdr cbf cbr tap vcc gnd

* tap divider
* Legs of 20 and 15 um over two diodes put the tap near 0.43 vcc plus a share of VBE,
* 1.29 to 1.35 V at 2.7 V. That shares 2.7 V between an off cell's Q1 (the tap) and Q2
* (the line less the tap) and leaves Q1 room for the clamp's rise during a dir change.
xrtop vcc fb gnd rppd w=0.5u l=20u
xrbot fb dd gnd rppd w=0.5u l=15u
xqd1 dd dd dm gnd npn13G2
xqd2 dm dm gnd gnd npn13G2

* tap follower
* ten emitters at 40 uA each match the diodes' current density at tt
* 300 ohm in the collector keeps its VCE under 1.4 V at 2.7 V, since the tap sits below vcc/2
xrtc vcc tc gnd rppd w=2u l=2u
xqt1 tc fb tap gnd npn13G2
xqt2 tc fb tap gnd npn13G2
xqt3 tc fb tap gnd npn13G2
xqt4 tc fb tap gnd npn13G2
xqt5 tc fb tap gnd npn13G2
xqt6 tc fb tap gnd npn13G2
xqt7 tc fb tap gnd npn13G2
xqt8 tc fb tap gnd npn13G2
xqt9 tc fb tap gnd npn13G2
xqt10 tc fb tap gnd npn13G2
xrpull tap gnd gnd rppd w=1u l=12u

* tap decoupling
* 96 pF is 19 times the 5 pF of cascode base rail that a set dumps into the tap when it turns off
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
* 40 um drops 22 mV of the on set's Q2 base current at slow_hot.
xmpf on cdf cbf vcc sg13_hv_pmos w=40u l=0.4u ng=4 as=8p ad=8p ps=52u pd=52u
* nMOS alone to the tap: a pMOS there has 27 mV of overdrive at 2.3 V, ss, -40 C
xmnft cbf cdf tap gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xccf cbf gnd cap_cmim w=25.8u l=25.8u

* reverse rail
xmpr on cdr cbr vcc sg13_hv_pmos w=40u l=0.4u ng=4 as=8p ad=8p ps=52u pd=52u
xmnrt cbr cdr tap gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xccr cbr gnd cap_cmim w=25.8u l=25.8u
.ends cascode_bias
