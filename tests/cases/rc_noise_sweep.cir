Shunt RC noise from 2 to 20 GHz
* A 50 ohm resistor in series with 0.3183 pF hangs from the input node, and the source
* is held at 290 K as in the attenuator decks. The branch noise reaches the load as the
* source's does, weighted by the branch admittance Yb = 1 / (Rp + 1 / (j w C)), so
* F = 1 + (T / 290 K) Rp Rs |Yb|^2, which is 1.52 at 10 GHz.
vsrc src 0 dc 0 ac 1
rs src in 50 temp=-10.15
rp in mid 50
cp mid 0 0.3183p
rl in 0 50 noisy=0

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(in) vsrc lin 19 2G 20G 1
setplot previous
wrdata noise.txt all
.endc
.end
