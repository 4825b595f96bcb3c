* Varline supply decoupling

.subckt decoupling vcc gnd

* direct decoupling, 6.6 pF
xcd1 vcc gnd cap_cmim w=57.7u l=57.7u
xcd2 vcc gnd cap_cmim w=57.7u l=57.7u

* damped decoupling
* 3 ohm in series with 96 pF damps the resonance with the 1 nH bond wire to a Q under 2.
* Thick-oxide nMOS gates in inversion give 4.4 fF/um2 against the MIM's 1.5 and leave the
* MIM area to the RF path. Each device adds about 37 ohm of its own, so the bank is 56 of
* them, about 0.7 ohm together, and m is used because a capacitor bank needs no mismatch draw
* per device.
xcdd dd vcc dd gnd sg13_hv_nmos w=40u l=10u ng=4 m=56
xrd dd gnd gnd rsil w=10u l=4u
.ends decoupling
