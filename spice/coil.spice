* Lumped coil, Q of 15 at 10 GHz

.subckt coil a b l=250p
rs a mid {2*3.14159265*10e9*l/15}
ls mid b {l}
.ends coil
