* Reference current source of the user's chip

* pMOS mirror off the supply, as a user's bias block would feed iref
.subckt iref_source out vsup gnd
iset diode gnd 100u
xmd diode diode vsup vsup sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
xmo out diode vsup vsup sg13_hv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
.ends iref_source
