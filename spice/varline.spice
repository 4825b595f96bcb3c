* Varline amplifier

.include coil.spice
.include gain_cell.spice
.include mode_bias.spice
.include cascode_bias.spice
.include control.spice
.include lines.spice
.include varline_core.spice

.subckt varline rf1 rf2 vcc gnd iref dir mode

xlines rf1 rf2 a1 a2 a3 a4 b1 b2 b3 b4 vcc gnd lines
xcore a1 a2 a3 a4 b1 b2 b3 b4 cbf cbr tap iref modex modeb dirx dirb vcc gnd varline_core
xcascode dirx dirb cbf cbr tap vcc gnd cascode_bias
xcontrol dir mode dirx dirb modex modeb vcc gnd control

* supply decoupling
* 3 ohm in series with 96 pF damps the resonance with the 1 nH bond wire to a Q under 2
xcd1 vcc gnd cap_cmim w=57.7u l=57.7u
xcd2 vcc gnd cap_cmim w=57.7u l=57.7u
xcdd1 vcc dd cap_cmim w=73u l=73u
xcdd2 vcc dd cap_cmim w=73u l=73u
xcdd3 vcc dd cap_cmim w=73u l=73u
xcdd4 vcc dd cap_cmim w=73u l=73u
xcdd5 vcc dd cap_cmim w=73u l=73u
xcdd6 vcc dd cap_cmim w=73u l=73u
xcdd7 vcc dd cap_cmim w=73u l=73u
xcdd8 vcc dd cap_cmim w=73u l=73u
xcdd9 vcc dd cap_cmim w=73u l=73u
xcdd10 vcc dd cap_cmim w=73u l=73u
xcdd11 vcc dd cap_cmim w=73u l=73u
xcdd12 vcc dd cap_cmim w=73u l=73u
xrd dd gnd gnd rsil w=10u l=4u
.ends varline
