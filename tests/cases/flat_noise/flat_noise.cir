Noise groups in a flat extracted cell
* The cell is flat, as signoff extracts a drawn block: its devices carry numbers, not
* schematic names, and only the nets that LVS matched keep names (xcore_xf1_b and so on).
* x3 reaches the forward group only through net_3_1, which links it to x2 alone.
.include flat_cell.spice
vsrc src 0 dc 0 ac 1
rs src in 50 temp=-10.15
xmacro in 0 flatcell
rl in 0 50 noisy=0

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(in) vsrc lin 3 9G 11G 1
setplot previous
wrdata noise.txt all
.endc
.end
