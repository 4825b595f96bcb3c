* Varline artificial lines

.subckt lines pa pb a1 a2 a3 a4 b1 b2 b3 b4 ta tb vcc

* line A, port 1 to its termination
* 400 pH against about 127 fF on an extracted base line node is 56 ohm, near the terminations.
* A section then turns 0.45 rad at 10 GHz, which keeps the termination's noise from adding in
* phase over the four cells. The end sections are whole ones too, because each line end
* carries about 85 fF of its coupling capacitor's bottom plate and wiring, a node of its own.
* The section into the termination is 450 pH, which takes 0.05 dB off the noise figure at
* slow_hot for 1 dB of the worst match.
xla0 pa a1 coil l=400p
xla1 a1 a2 coil l=400p
xla2 a2 a3 coil l=400p
xla3 a3 a4 coil l=400p
xla4 a4 ta coil l=450p

* line B, its termination to port 2
* the sections mirror line A's about the centre, b(4-i) = a(i)
xlb0 tb b1 coil l=450p
xlb1 b1 b2 coil l=400p
xlb2 b2 b3 coil l=400p
xlb3 b3 b4 coil l=400p
xlb4 b4 pb coil l=400p

* line feeds
xchokea vcc ta coil l=6n
xchokeb vcc tb coil l=6n
.ends lines
