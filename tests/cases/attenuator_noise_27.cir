6 dB pi attenuator noise at 27 C
* The source resistor is held at 290 K by temp=-10.15 (noise temperature X + 300.15 K),
* and the load is noiseless, so the noise factor is 1 + (L - 1) T / 290 K.
vsrc src 0 dc 0 ac 1
rs src in 50 temp=-10.15
xpad in out pad
rl out 0 50 noisy=0

.subckt pad a b
r1 a 0 150.48
r2 a b 37.35
r3 b 0 150.48
.ends

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 1 10G 10G 1
wrdata noise.txt all
.endc
.end
