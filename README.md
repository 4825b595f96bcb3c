# Varline

Varline is a switchless bidirectional distributed amplifier, a hard macro on IHP SG13G2.
It gives 10 dB or more from 2 to 20 GHz in either direction over one shared pair of
lumped artificial lines, for the Tx/Rx path of a wideband phased-array chip. Line A runs
from rf1 to its termination, line B from rf2 to a termination at the opposite end. Four
forward cells take their bases from line A and drive line B, four reverse cells do the
opposite, and line B's sections mirror line A's about the centre, so no SPDT is needed.
The dir pin turns one set on and holds the other off, and the mode pin selects full or
low-power bias.

```
          Cp   a0      a1      a2      a3      a4        Ct  RT
  rf1 ---||---L---A1---L---A2---L---A3---L---A4---L---+---||--/\/\-- gnd
                  |       |       |       |           '--- choke --- vcc
                pair1   pair2   pair3   pair4      (pair k: forward cell Ak to Bk,
                  |       |       |       |                 reverse cell Bk to Ak)
  gnd --/\/\--||--+---L---B1---L---B2---L---B3---L---B4---L---||--- rf2
          RT   Ct |   b0      b1      b2      b3      b4     Cp
        vcc --- choke                       b(4-i) = a(i)
```

## Ports

| pin | function |
|---|---|
| rf1, rf2 | 50 ohm RF ports, AC-coupled on chip |
| vcc | 2.3 to 2.7 V, fed through 1 nH of bond wire, rising from zero in 1 us or longer |
| gnd | ground |
| iref | 100 uA sunk by the macro. The pin sits at one VBE, at most 1.1 V, so the user's source keeps 1.2 V or more |
| dir | low: rf1 to rf2, high: rf2 to rf1 (CMOS level referred to vcc) |
| mode | low: full bias, high: low-power bias |

The datasheet, doc/datasheet.md, is the guide for placing the macro on a chip: its pins,
operating conditions, dir sequence and start-up, and its performance against every row.

## Direction changes

dir may change while the supply is up. The control block sequences each change over about
30 ns with two RC delays, so that no cell HBT sees more than 1.5 V on the way. The set being
turned on gets its cascode base at the on level first, its Q1 bias about 20 ns later, and
its middle nodes released from the tap about 7 ns after that (timings read from the
waveforms of the vce bench at fast_hot and 2.7 V, schematic). The set being turned off has its
middle nodes clamped to the tap at the edge, and its Q1 bias and cascode base leave
together at the first delay. Allow 100 ns after a dir edge before you rely on the gain.

## Drawn macro

Everything of the amplifier that is on chip except the twelve coils is drawn as one hard
macro, varline_macro (layout/varline_macro.py and one script a block, built by `make layout`).
It holds the core, the cascode bias, the control block, the port couplings, the terminations
and the supply decoupling, and a site for each coil: a clear, no-fill box that a spiral of its
value fills, with its two terminals as TopMetal2 pins, where the lumped coil model attaches
in every bench. The top level, spice/varline.spice, is the macro and its coils.

The core, varline_core, lies across the middle with the mode bias at its left end. Each cell
returns its ground on a TopMetal2 strap to a ground stripe at its pair boundary, and the
reference takes its ground from the first stripe. Over the core each stripe is a ground
landing, a gnd pin where the chip's ground (a bump or its TopMetal2 grid) meets the cells
directly. `make layout` writes that ground and bias-rail network as a resistor netlist and
prints its drops, all under 1 mV, and writes it again with the partial inductance of every
piece of metal (layout/inductance.py): each cell's ground is 8.8 to 10.4 pH to its landing
(doc/ground.rst). Each RF port is a ground-signal-ground group at an edge, the decoupling sits
beside the vcc pin, and each choke's supply end has a damped bypass of its own; `make layout`
also writes the loops of the port feeds and the supply paths. The ground bench runs the core on
the resistor network at every corner, and the returns bench runs it with and without the
inductance, then the extracted macro with the feeds' and supply's loops at its pins. Every port
is a pin shape at an edge or a landing, the outline is a rectangle with a boundary, the macro
has a LEF, and fill is kept off the coil sites, the line pads, the HBT rows' metals and the
metals next to every MIM plate. The datasheet describes the placement: the chip's ground on
every landing and gnd pin, the port groups, the coil sites and the MIM area.

`signoff run signoff/varline_macro.toml` holds the macro to DRC, LVS and its LEF, and
`signoff run signoff/varline_core.toml` the core alone. signoff's DRC leaves out the kit's
antenna and density rules, so `make antenna` and `make density` run them (the density deck on
the macro in a filled 800 um frame) and CI fails on any violation; both stand on the pending
list with the reason. The kit's deck in signoff's DRC does not see two wide lines side by side
under the rules of the space beside a wide line (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), so
`make spacing` checks those rules on the macro, such pairs and notches among them, and CI fails
on any violation; that too stands on the pending list. signoff extracts no inductance either, so the estimate and the returns
bench stand in for it, and that too stands on the pending list.

![varline_macro layout](doc/layout.png)

## Results

`make results` (doc/results.py) writes the part between the two results markers below from the
values.csv of a whole sign-off run, so run it after `make signoff` rather than editing the tables.

<!-- results begin -->
The tables below were generated by `make results` from `signoff run signoff/varline.toml`
(build/signoff/varline/spec/values.csv) and from `signoff sim signoff/varline.toml BENCH
--schematic` (build/schematic/spec/values.csv). `signoff run` simulates the whole of
varline_macro, every block drawn in it, from its extracted layout, and the cells outside it
(coil) from their schematics. The loop and ground benches list no drawn cell and simulate
their own schematic copies of the blocks. The worst value is taken over every corner,
supply, temperature and sample that the row ran, and a value at tt is given at its own
supply and temperature unless the row names other ones. A row that the schematic runs gave
no value is marked not measured in their columns.

| row | limit | value at tt, `signoff run` (extracted varline_macro) | worst (where), `signoff run` (extracted varline_macro) | status, `signoff run` (extracted varline_macro) | value at tt, `signoff sim --schematic` | worst (where), `signoff sim --schematic` | status, `signoff sim --schematic` |
|---|---|---|---|---|---|---|---|
| gain_typ | >= 10 dB | 15.95 dB | 15.95 dB (tt) | met | 17.4 dB | 17.4 dB (tt) | met |
| gain_fwd | >= 10 dB | 15.96 dB | 14.42 dB (slow_hot) | met | 17.4 dB | 16.32 dB (slow_hot) | met |
| gain_rev | >= 10 dB | 15.95 dB | 14.4 dB (slow_hot) | met | 17.4 dB | 16.32 dB (slow_hot) | met |
| flat_fwd | <= 3 dB | 0.8417 dB | 1.338 dB (fast_hot) | met | 2.362 dB | 3.43 dB (fast_hot) | missed |
| flat_rev | <= 3 dB | 0.8269 dB | 1.328 dB (fast_hot) | met | 2.362 dB | 3.43 dB (fast_hot) | missed |
| flat_low_fwd | <= 3 dB | 0.8029 dB | 1.346 dB (slow_hot) | met | 2.423 dB | 3.624 dB (fast_hot) | missed |
| flat_low_rev | <= 3 dB | 0.7877 dB | 1.3 dB (slow_hot) | met | 2.424 dB | 3.624 dB (fast_hot) | missed |
| s11_fwd | <= -7 dB | -9.606 dB | -9.477 dB (slow_cold) | met | -8.546 dB | -7.61 dB (fast_hot) | met |
| s22_fwd | <= -7 dB | -10.87 dB | -9.368 dB (fast_hot) | met | -6.603 dB | -5.691 dB (fast_hot) | missed |
| s11_rev | <= -7 dB | -9.947 dB | -8.569 dB (fast_hot) | met | -6.603 dB | -5.691 dB (fast_hot) | missed |
| s22_rev | <= -7 dB | -11.14 dB | -11.14 dB (tt) | met | -8.546 dB | -7.61 dB (fast_hot) | met |
| nf_fwd | <= 5.5 dB | 3.573 dB | 4.425 dB (slow_hot) | met | 3.977 dB | 4.754 dB (slow_hot) | met |
| nf_rev | <= 5.5 dB | 3.61 dB | 4.465 dB (slow_hot) | met | 3.977 dB | 4.754 dB (slow_hot) | met |
| nf_fwd_stretch | <= 4.5 dB | 3.573 dB | 4.425 dB (slow_hot) | met | 3.977 dB | 4.754 dB (slow_hot) | stretch missed |
| nf_rev_stretch | <= 4.5 dB | 3.61 dB | 4.465 dB (slow_hot) | met | 3.977 dB | 4.754 dB (slow_hot) | stretch missed |
| drift_fwd | <= 1.5 dB | 0 dB | 0.4728 dB (tt temp=105 vdd=2.3) | met | 0 dB | 0.3838 dB (tt temp=105 vdd=2.3) | met |
| drift_rev | <= 1.5 dB | 0 dB | 0.4766 dB (tt temp=105 vdd=2.3) | met | 0 dB | 0.3839 dB (tt temp=105 vdd=2.3) | met |
| low_current_fwd | <= 0.55 | 0.4826 | 0.4851 (slow_cold) | met | 0.4826 | 0.4851 (slow_cold) | met |
| low_current_rev | <= 0.55 | 0.4826 | 0.4851 (slow_cold) | met | 0.4826 | 0.4851 (slow_cold) | met |
| low_gain_fwd | >= 4.5 dB | 12.68 dB | 11.07 dB (slow_hot) | met | 14.12 dB | 13 dB (slow_hot) | met |
| low_gain_rev | >= 4.5 dB | 12.66 dB | 11.05 dB (slow_hot) | met | 14.12 dB | 13 dB (slow_hot) | met |
| power_fwd | <= 90 mW | 47.73 mW | 47.73 mW (tt) | met | 47.73 mW | 47.73 mW (tt) | met |
| power_rev | <= 90 mW | 47.73 mW | 47.73 mW (tt) | met | 47.73 mW | 47.73 mW (tt) | met |
| mu_full_fwd | >= 1 | 1.128 | 1.105 (fast_hot) | met | 1.128 | 1.106 (fast_hot) | met |
| mu_full_rev | >= 1 | 1.128 | 1.106 (fast_hot) | met | 1.129 | 1.106 (fast_hot) | met |
| mu_low_fwd | >= 1 | 1.128 | 1.105 (fast_hot) | met | 1.129 | 1.106 (fast_hot) | met |
| mu_low_rev | >= 1 | 1.129 | 1.106 (fast_hot) | met | 1.129 | 1.106 (fast_hot) | met |
| startup_time | <= 10 us | 1.005 us | 1.008 us (slow_cold) | met | 1.003 us | 1.005 us (slow_cold) | met |
| startup_bias | >= 1 uA | 24.33 uA | 18.71 uA (slow_cold) | met | 24.33 uA | 18.71 uA (slow_cold) | met |
| vce_limit | <= 1.5 V | 1.394 V (vdd=2.7) | 1.398 V (slow_cold vdd=2.7) | met |  |  | not measured |
| vce_mismatch | <= 1.5 V |  | 1.395 V (tt vdd=2.7 sample 8) | met |  | 1.404 V (tt vdd=2.7 sample 6) | met |
| gain_mismatch | >= 10 dB |  | 15.44 dB (tt sample 2) | met |  | 16.66 dB (tt sample 7) | met |
| low_current_mismatch | <= 0.55 |  | 0.4886 (tt sample 9) | met |  | 0.4907 (tt sample 4) | met |
| model_agreement | <= 1 dB | 0.4526 dB | 0.4957 dB (slow_cold) | met |  |  | not measured |
| op1db_stretch | >= 0 dBm | 6.421 dBm | 4.756 dBm (slow_cold) | met |  |  | not measured |

The project's own rows, from the same results:

| row | limit | value at tt, `signoff run` (extracted varline_macro) | worst (where), `signoff run` (extracted varline_macro) | status, `signoff run` (extracted varline_macro) | value at tt, `signoff sim --schematic` | worst (where), `signoff sim --schematic` | status, `signoff sim --schematic` |
|---|---|---|---|---|---|---|---|
| helper_phase_margin | >= 45 deg | 68.37 deg | 64.27 deg (fast_hot) | met | 68.37 deg | 64.27 deg (fast_hot) | met |
| ptat_loop_gain | <= -6 dB | -9.566 dB | -9.501 dB (slow_hot) | met | -9.566 dB | -9.501 dB (slow_hot) | met |
| iref_step_overshoot | <= 10 | 0 | 0.003246 (slow_cold) | met | 0 | 0.003246 (slow_cold) | met |
| bias_vce | <= 1.5 V | 1.351 V (vdd=2.7) | 1.357 V (slow_cold vdd=2.7) | met |  |  | not measured |
| bias_v_vce | <= 2.2 V | 1.89 V (vdd=2.7) | 1.94 V (fast_hot vdd=2.7) | met |  |  | not measured |
| q2_headroom | >= 0.4 V | 0.8117 V | 0.735 V (slow_hot) | met | 0.8117 V | 0.735 V (slow_hot) | met |
| q1_headroom | >= 0.9 V | 1.147 V | 0.9923 V (slow_hot) | met | 1.147 V | 0.9923 V (slow_hot) | met |
| toggle_vce | <= 1.5 V | 1.421 V (vdd=2.7) | 1.441 V (slow_cold vdd=2.7) | met |  |  | not measured |
| ramp_vce | <= 1.5 V | 1.41 V (vdd=2.7) | 1.42 V (slow_hot vdd=2.7) | met | 1.41 V (vdd=2.7) | 1.419 V (slow_hot vdd=2.7) | met |
| ramp_bias_vce | <= 1.5 V | 1.348 V (vdd=2.7) | 1.348 V (tt vdd=2.7) | met | 1.348 V (vdd=2.7) | 1.348 V (tt vdd=2.7) | met |
| ramp_bias_v_vce | <= 2.2 V | 1.731 V (vdd=2.7) | 1.804 V (fast_hot vdd=2.7) | met | 1.731 V (vdd=2.7) | 1.805 V (fast_hot vdd=2.7) | met |
| iref_headroom | >= 1.2 V | 1.611 V | 1.328 V (slow_cold) | met | 1.611 V | 1.328 V (slow_cold) | met |
| startup_ptat_state | <= 5 | 0 | 2.3e-05 (slow_cold) | met | 0 | 2.3e-05 (slow_cold) | met |
| startup_cell_state | <= 5 | 0.000227 | 0.000473 (fast_hot) | met | 0.000227 | 0.000473 (fast_hot) | met |
| ground_current_spread | <= 2 | 0.06552 | 0.1646 (slow_hot) | met | 0.06552 | 0.1646 (slow_hot) | met |
| ground_current_shift | <= 2 | 0.3966 | 0.437 (slow_hot) | met | 0.3966 | 0.437 (slow_hot) | met |
| ground_gain_shift | <= 0.1 dB | 0.07347 dB | 0.08796 dB (fast_hot) | met | 0.07347 dB | 0.08796 dB (fast_hot) | met |
| ground_flatness_shift | <= 0.1 dB | 0.05582 dB | 0.06993 dB (fast_hot) | met | 0.05582 dB | 0.06993 dB (fast_hot) | met |
| returns_gain_shift | <= 0.3 dB | 0.2152 dB | 0.2272 dB (fast_hot) | met | 0.2152 dB | 0.2272 dB (fast_hot) | met |
| returns_flat_shift | <= 0.3 dB | 0.1813 dB | 0.2788 dB (fast_hot) | met | 0.1813 dB | 0.2788 dB (fast_hot) | met |
| returns_match | <= -7 dB | -11.29 dB | -9.854 dB (fast_hot) | met | -6.281 dB | -5.461 dB (fast_hot) | missed |
| returns_mu | >= 1 | 1.13 | 1.107 (fast_hot) | met | 1.131 | 1.108 (fast_hot) | met |
<!-- results end -->

The schematic columns carry no wiring of the drawn macro, so the gap between the two sets
of columns is what the layout costs. The line sections were sized for the extracted line
nodes and line ends (doc/failures.rst), so the schematic misses flatness and match at
fast_hot, and so does the port half of the returns bench, which runs the macro's schematic
there. The loop and ground benches, and the cell half of the returns bench, make their own
schematic copies of the bias blocks and the core and run on the schematic in both sets. The
model bench needs the macro's extracted wiring on the line ends, so it has no schematic
figures. The vce bench stops at "Timestep too small" at the first dir edge on the schematic at
slow_cold and 2.7 V, in the beta helper, so its corner rows (vce_limit, bias_vce, bias_v_vce
and toggle_vce) have no schematic figures either, while its mismatch samples at tt ran; the
extracted macro runs through at every corner (doc/failures.rst). The schematic columns come
from `signoff sim signoff/varline.toml cell sp_full sp_low noise supply drift vce startup
iref_step loop ground returns --schematic --out build/schematic`.

The `signoff run` columns were generated from the whole run of the last CI run, copied into
the working tree: `bash .ci/run` on a fresh clone of 9425ba4 with an empty HOME, which passed
in 23 minutes on an 8-core machine.

Rows model_agreement and op1db_stretch come from the Verilog-A model, whose cell parameters
the model bench takes at each corner from the macro of the same run, so the `signoff run`
columns hold a model fitted to the extracted macro. `make compression` and `make two-tone`
sweep the model from 2 to 20 GHz, with one transistor check at 10 GHz (doc/linearity.md).
signoff/pending lists every open item. The crossings of the supply, temperature and
process ranges that CI does not run are in doc/crossings.rst, from `make crossings`: every
row measured there is met, but at crossing typical_cold_low the start-up bench stops in
ngspice on its 1 ms ramp at 2.7 V, so rows ramp_vce, ramp_bias_vce and ramp_bias_v_vce have
no value at that crossing (doc/failures.rst).

## Use

Two commands do all the set-up and work, from the project root:

```
make signoff   # the whole sign-off: signoff run on every configuration in signoff/
make test      # the tests of the reduction package, the checks' report reading and spacing cases
make antenna   # the kit's antenna deck on the macro
make density   # the kit's density deck on the macro in a filled 800 um frame
make spacing   # the space beside wide lines on the macro, on the kit's rule values
```

`make sim BENCH=sp_full CORNER=tt` runs one bench at one corner while you design.
`make layout` draws the core and the macro into build/layout with the macro's LEF and the
core's ground network (make signoff does it first), `make crossings` runs the crossings outside CI, and `make results` rewrites the
results tables below from the last whole run. `make datasheet` rewrites the tables of
doc/datasheet.md from the same run and the drawn core. `make model` compiles the Verilog-A
cell with OpenVAF (make signoff does it first), `make compression` and `make two-tone` run
the model sweeps, `make curves` draws the datasheet's curves and `make touchstone` writes
Touchstone files of every corner, mode and direction into build/touchstone.

The sign-off needs the command `signoff`, which is installed on the machine and is not part
of this project. Only a last line that reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure stands in signoff/pending. It also needs ngspice 45 and the IHP SG13G2
PDK under `$PDK_ROOT`, and OpenVAF (`openvaf`) for the model. The Python reduction
package uses numpy and scikit-rf, and the plots matplotlib, which `make` installs into
build/venv.

## Layout of the project

| folder | content |
|---|---|
| spice/ | one block a file: coil, gain_cell, mode_bias, cascode_bias, control, line_ends, decoupling, bypass, lines, varline_core, varline_macro, varline |
| layout/ | KLayout scripts of the macro and of each drawn block, on the shared modules kit.py (kit, boxes, vias, pins, resistance and inductance networks), devices.py (device cells, rows, channels) and inductance.py (partial inductance of drawn bars) |
| model/ | the Verilog-A gain cell and the script of the model's compression and two-tone sweeps |
| benches/ | ngspice testbenches, one per bench of the sign-off, and the loop-gain, ground, returns and model command benches (the model's decks in benches/model/) |
| checks/ | the antenna, density and wide-line spacing checks of the drawn macro |
| rfreduce/ | reduces the benches' output files to S-parameters, mu, noise figure and worst cases |
| signoff/ | sign-off configurations, the locked limits and the pending list; crossings/ holds the crossing corners |
| tests/ | pytest tests of rfreduce, the checks and the doc generators, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its curves, the ground network's drops, the model's linearity tables, design review table, design failures, the crossings table and the scripts that generate tables and plots |
