* Varline control

.subckt control dir mode enf enfb enr enrb clf clr cdf cdr modex modeb vcc gnd

* direction buffer
xmn1 dirb dir gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp1 dirb dir vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn2 dirx dirb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp2 dirx dirb vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* first delay, Q1 rails
* 20 kohm and 1 pF move the Q1 rails about 20 ns after the dir edge, once the new set's
* cascode base rail is up
xrd1 dirx d1 gnd rppd w=0.5u l=38u
xcd1 d1 gnd cap_cmim w=25.8u l=25.8u
xmn3 d1b d1 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp3 d1b d1 vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn4 d1x d1b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp4 d1x d1b vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* second delay, clamps and cascode rails
* about 7 ns more, so the new set's Q1 conducts before its clamp lets go
xrd2 d1x d2 gnd rppd w=0.5u l=15u
xcd2 d2 gnd cap_cmim w=25.8u l=25.8u
xmn5 d2b d2 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp5 d2b d2 vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn6 d2x d2b gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp6 d2x d2b vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Q1 rail enables
xmn7 enf d1x gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp7 enf d1x vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn8 enr enf gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp8 enr enf vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn9 enfb enf gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp9 enfb enf vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn10 enrb enr gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp10 enrb enr vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* forward clamp, OR of dir and the second delay
* The forward cells are clamped from the first edge that leaves forward until both
* copies of dir are back low.
xmn11 clfb dirx gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn12 clfb d2x gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp11 n11 dirx vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp12 clfb d2x n11 vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn13 clf clfb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp13 clf clfb vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* reverse clamp, NAND of dir and the second delay
xmp14 clr dirx vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp15 clr d2x vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn14 clr dirx n14 gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn15 n14 d2x gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* forward cascode down, AND of dir and the first delay
* A set's cascode base rail rises at the first edge towards it and starts to fall with
* its Q1 rail. It falls through the slow tap switch, so Q1 is off before it has moved far,
* and a clamped cell under a falling cascode base pushes little Q2 current into the tap.
xmp16 cdfb dirx vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp17 cdfb d1x vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn16 cdfb dirx n16 gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn17 n16 d1x gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn18 cdf cdfb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp18 cdf cdfb vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* reverse cascode down, NOR of dir and the first delay
xmn19 cdr dirx gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn20 cdr d1x gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp19 n19 dirx vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp20 cdr d1x n19 vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* mode
xmn21 modeb mode gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp21 modeb mode vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn22 modex modeb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp22 modex modeb vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* antenna diodes
* dir and mode arrive on long tracks, and d1 and d2 carry a capacitor's top plate, all with
* nothing but gates on them, so each gets a p+ diode in the pMOS well. The kit's n+ dantenna
* would do as well, but its model's 0.7 us transit time stalls the transient at every edge.
xdadir dir vcc dpantenna w=0.78u l=0.78u
xdamode mode vcc dpantenna w=0.78u l=0.78u
xdad1 d1 vcc dpantenna w=0.78u l=0.78u
xdad2 d2 vcc dpantenna w=0.78u l=0.78u
.ends control
