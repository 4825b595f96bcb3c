* Varline line ends

.subckt line_ends rf1 rf2 pa pb ta tb gnd

* port couplings
* 10 pF is 8 ohm at 2 GHz. The top plates face the ports, so the bottom plate's
* substrate capacitance adds to the half node at the line's end.
xcp1a rf1 pa cap_cmim w=57.7u l=57.7u
xcp1b rf1 pa cap_cmim w=57.7u l=57.7u
xcp2a rf2 pb cap_cmim w=57.7u l=57.7u
xcp2b rf2 pb cap_cmim w=57.7u l=57.7u

* terminations
* 6 nH against 2.7 pF is 47 ohm, so choke and RT form a near constant resistance
xcta ta rta cap_cmim w=42.4u l=42.4u
xrta rta gnd gnd rppd w=10u l=1.7u
xctb tb rtb cap_cmim w=42.4u l=42.4u
xrtb rtb gnd gnd rppd w=10u l=1.7u
.ends line_ends
