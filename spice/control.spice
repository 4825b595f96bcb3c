* Varline control inverters

.subckt control dir mode dirx dirb modex modeb vcc gnd

* direction
xmn1 dirb dir gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp1 dirb dir vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn2 dirx dirb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp2 dirx dirb vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* mode
xmn3 modeb mode gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp3 modeb mode vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn4 modex modeb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp4 modex modeb vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* estimated wire loads
cwdirx dirx gnd 60f
cwdirb dirb gnd 60f
cwmodex modex gnd 20f
cwmodeb modeb gnd 20f
.ends control
