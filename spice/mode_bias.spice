* Varline mode bias

.subckt mode_bias iref mode modeb enf enfb enr enrb vbf vbr vcc gnd

* reference input
* npn13G2v throughout because the mirror collector at p reaches 1.8 V at 2.7 V.
* Every npn13G2v has the 1 um emitter of the kit's drawn npn13G2V cell.
* 2.5 kohm emitter resistors lift the pin by 0.12 V and set the 2:1 ratio by area
xqd1 iref iref ed1 gnd npn13G2v le=1u
xqd2 iref iref ed2 gnd npn13G2v le=1u
xred1 ed1 gnd gnd rppd w=1u l=9.5u
xred2 ed2 gnd gnd rppd w=1u l=9.5u
xqm p iref em gnd npn13G2v le=1u
xrem em gnd gnd rppd w=1u l=9.5u

* PTAT core
* npn13G2v because pb sits one VSG below vcc, up to 1.4 V of VCE
xqa pa pa gnd gnd npn13G2v le=1u
xqb1 pb pa pe gnd npn13G2v le=1u
xqb2 pb pa pe gnd npn13G2v le=1u
xqb3 pb pa pe gnd npn13G2v le=1u
xqb4 pb pa pe gnd npn13G2v le=1u
xqb5 pb pa pe gnd npn13G2v le=1u
xqb6 pb pa pe gnd npn13G2v le=1u
xqb7 pb pa pe gnd npn13G2v le=1u
xqb8 pb pa pe gnd npn13G2v le=1u
* VT ln(8) over 2.28 kohm gives 24 uA per branch at 27 C
xrpe pe gnd gnd rppd w=1u l=8.6u
* 10u/2u for matching at about 0.3 V of overdrive
xmpa pa pb vcc vcc sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
xmpb pb pb vcc vcc sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
* 220 fF keeps the core loop well damped during start-up
xcpb pb vcc cap_cmim w=12u l=12u

* PTAT output
* four unit copies put about 97 uA into p at 27 C
xqo1 p pa gnd gnd npn13G2v le=1u
xqo2 p pa gnd gnd npn13G2v le=1u
xqo3 p pa gnd gnd npn13G2v le=1u
xqo4 p pa gnd gnd npn13G2v le=1u

* PTAT start-up
* the 0.5u/20u pull-up gives about 2 uA, well below the 20 uA that the sense side sinks
xmsu su gnd vcc vcc sg13_hv_pmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* a 5 uA copy of the core current, mirrored 1:4 onto su
xmsc sn pb vcc vcc sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsd sn sn gnd gnd sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsk su sn gnd gnd sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 2u/1u pulls pb down hard while su is high and is fully off at su = 10 mV
xmss pb su gnd gnd sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* p mirror reference
* 30u/1u units of 50 uA at about 0.2 V of overdrive, so r keeps them saturated down to 0.4 V
xmp1 p p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xmp2 p p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xmp3 p p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u

* fixed group
* five units carry the low-power current
xmf1 r p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xmf2 r p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xmf3 r p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xmf4 r p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xmf5 r p vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u

* switched group
* six more units in full mode give the 5:11 ratio
xms1 r g vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xms2 r g vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xms3 r g vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xms4 r g vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xms5 r g vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u
xms6 r g vcc vcc sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u

* switched gate line
* pMOS alone, because p sits one VSG below vcc, where an nMOS never turns on
xmgp p mode g vcc sg13_hv_pmos w=4u l=0.4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmgu g modeb vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* reference device
* one cell emitter with its own 40 ohm ballast
xqr rc rbase re gnd npn13G2
xrre re gnd gnd rppd w=5u l=0.5u
* the diode takes one VBE off r, so the reference stays below 0.9 V of VCE
xqc r r rc gnd npn13G2

* reference base
* eight cell base resistors for one emitter match the cell's base drop at every beta
xrb1 sense rb1 gnd rppd w=0.5u l=7u
xrb2 rb1 rb2 gnd rppd w=0.5u l=7u
xrb3 rb2 rb3 gnd rppd w=0.5u l=7u
xrb4 rb3 rb4 gnd rppd w=0.5u l=7u
xrb5 rb4 rb5 gnd rppd w=0.5u l=7u
xrb6 rb5 rb6 gnd rppd w=0.5u l=7u
xrb7 rb6 rb7 gnd rppd w=0.5u l=7u
xrb8 rb7 rbase gnd rppd w=0.5u l=7u

* beta helper
* npn13G2v, its collector near vcc. 2 kohm drops about 0.25 V of its current, which holds its
* VCE under the 2.2 V vce_max of its model card at 2.7 V.
xqh hc r vb gnd npn13G2v le=1u
xrhc vcc hc gnd rppd w=0.5u l=3.8u
* 14.4 kohm bleeds 60 uA, so the helper stays fast when the cells' base current is small
xrbl vb gnd gnd rppd w=0.5u l=28u
* 15 pF sets the loop crossover near 45 MHz, below the pole of the rail caps behind the switches
xccr r gnd cap_cmim w=100u l=100u

* rail switches
* nMOS alone, because the rails sit near 0.9 V, below the threshold of a pMOS with its bulk at vcc
* 32 um drops 16 mV of the on set's base current at slow_hot, which the replica below copies
xmfn vb enf vbf gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=6.4p ad=6.4p ps=41.6u pd=41.6u
xmrn vb enr vbr gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=6.4p ad=6.4p ps=41.6u pd=41.6u

* reference base feed
* A replica of the rail switch at 1/32 of its width, always on, feeds the one reference emitter
* as the rail switch feeds the 32 cell emitters, so its drop tracks. The helper loop stays
* closed while both rails are grounded during a dir change.
xmsr vb vcc sense gnd sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* off rail to ground
* 4u, because only the rail cap and leakage flow here
xmfg vbf enfb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrg vbr enrb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* rail decoupling
* 3 pF each, since more would slow the helper loop
xcvbf vbf gnd cap_cmim w=45u l=45u
xcvbr vbr gnd cap_cmim w=45u l=45u

.ends mode_bias
