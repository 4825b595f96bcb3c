* Varline artificial lines

.subckt lines rf1 rf2 a1 a2 a3 a4 b1 b2 b3 b4 vcc gnd

* port 1 coupling
* 10 pF is 8 ohm at 2 GHz
xcp1a rf1 pa cap_cmim w=57.7u l=57.7u
xcp1b rf1 pa cap_cmim w=57.7u l=57.7u

* line A, port 1 to its termination
* 400 pH against about 127 fF on an extracted base line node is 56 ohm, near the terminations.
* A section then turns 0.45 rad at 10 GHz, which keeps the termination's noise from adding in
* phase over the four cells.
xla0 pa a1 coil l=200p
xla1 a1 a2 coil l=400p
xla2 a2 a3 coil l=400p
xla3 a3 a4 coil l=400p
xla4 a4 ta coil l=200p

* line B, its termination to port 2
* the sections mirror line A's about the centre, b(4-i) = a(i)
xlb0 tb b1 coil l=200p
xlb1 b1 b2 coil l=400p
xlb2 b2 b3 coil l=400p
xlb3 b3 b4 coil l=400p
xlb4 b4 pb coil l=200p

* port 2 coupling
xcp2a pb rf2 cap_cmim w=57.7u l=57.7u
xcp2b pb rf2 cap_cmim w=57.7u l=57.7u

* no node padding
* The drawn core's wiring (about 24 fF a node, extracted) and the cells load each node
* enough. The 37 fF that the estimated loads needed made the extracted lines too slow.

* terminations
* 6 nH against 2.7 pF is 47 ohm, so choke and RT form a near constant resistance
xcta ta rta cap_cmim w=42.4u l=42.4u
xrta rta gnd gnd rppd w=10u l=1.7u
xctb tb rtb cap_cmim w=42.4u l=42.4u
xrtb rtb gnd gnd rppd w=10u l=1.7u

* line feeds
xchokea vcc ta coil l=6n
xchokeb vcc tb coil l=6n

* estimated wire loads
cwa1 a1 gnd 10f
cwa2 a2 gnd 10f
cwa3 a3 gnd 10f
cwa4 a4 gnd 10f
cwb1 b1 gnd 10f
cwb2 b2 gnd 10f
cwb3 b3 gnd 10f
cwb4 b4 gnd 10f
.ends lines
