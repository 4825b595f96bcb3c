Design failures
===============

Each entry records a design failure, its cause, the fix, and the run that showed it. Rows
that stay on the pending list count their attempts here.

One-cell bench before the lines were sized
------------------------------------------

The ``cell`` bench biases one gain cell from a bench copy of the mirror (one reference
emitter at 550 uA, its base through eight cell base resistors) and prints the cell's
transconductance from the line node at 10 GHz (base coupling included) and its input and
output capacitance. Run: ``signoff sim signoff/varline.toml cell --corner CORNER``,
schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - Q1 current (mA)
     - gm_eff (mS)
     - input C (fF)
     - output C (fF)
   * - tt
     - 3.93
     - 50.5
     - 56.4
     - 31.5
   * - slow_cold
     - 3.73
     - 50.2
     - 58.0
     - 33.9
   * - slow_hot
     - 4.12
     - 43.2
     - 63.5
     - 34.8
   * - fast_hot
     - 4.19
     - 49.9
     - 53.9
     - 29.2

The cell's input capacitance is about twice the 29 fF of the plan, because Cb in series
with Q1's diffusion capacitance is larger than budgeted. The line nodes were therefore
padded with only 37 fF of cap_cmim each (5 um square) to stay near 100 fF a node. The
transconductance of 50 mS is below the plan's 65 mS at 4.5 mA, and the whole emitter path
(about 20 ohm at tt, 23 ohm at slow_hot) is above the plan's 18 ohm, because the current
was 3.9 mA and the base division at 10 GHz is 0.8 rather than 0.9. The first whole
amplifier still gave 12.6 dB at tt and 10.8 dB at slow_hot with a fixed 550 uA reference,
so the cell was kept.

Start-up ramp stopped with "timestep too small"
-----------------------------------------------

Cause: the 1 us supply ramp from zero (``uic``) stalled at 0.47 us in a self-heating HBT
(the on-level diode of the cascode bias) with the default relative tolerance. Fix:
``method=gear reltol=1e-4`` for every simulation, in ``[spice]`` of the configuration.
Run: ``signoff sim signoff/varline.toml startup --corner tt``, schematic.

Core current row below its first lower bound
--------------------------------------------

Cause: the core bench's own row first asked for 3.5 mA, but the cell current is PTAT by
design and reads 3.48 mA at slow_cold. Fix: the row's lower bound was set to 3.0 mA, the
PTAT value at -40 C with margin, before the row ever passed in CI. Run:
``signoff run signoff/varline_core.toml``, schematic.

Dir change overstressed the set being turned on
-----------------------------------------------

The vce bench now takes the peak VCE of all 16 cell HBTs over both dir edges and both
mode edges. Runs: ``signoff sim signoff/varline.toml vce --corner fast_hot --samples 0``,
schematic, peak at 2.7 V.

Attempt 1. The old circuit (Q1 rail and cascode rail switched together, a 4u cascode pass
pMOS) let Q1 of the set being turned on conduct under a cascode base still low. Cause:
the cascode rail charged in about 30 ns, the Q1 rail in 2 ns. Fix tried: one RC delay,
with the new set's Q1 rail enabled only once dir and its delayed copy agree, and its
middle-node clamp released at the same moment. Result: 1.74 V on Q1 of the new set.
Cause: the clamp let go about 2 ns before Q1 conducted, and the floating middle node rose
0.2 V under the raised cascode base.

Attempt 2. Two delays: the new set's clamp lets go only after its Q1 rail is up. Result:
1.51 V on Q1 of the old set. Cause: while a cell is clamped with Q1 off and its cascode
base at the on level, Q2 conducts into the clamp, which holds the middle node about
0.1 V above the tap, and those currents lifted the tap by 50 mV.

Attempt 3, kept. The old set's cascode rail falls with its Q1 rail instead of a delay
later, so its Q2 current dies while Q1 turns off, the second delay is about 7 ns, the cascode
rail capacitor is 1 pF, and the tap sits at 0.43 vcc plus a VBE share (1.35 V at
fast_hot, 1.29 V at slow_cold, both at 2.7 V), which shares 2.7 V between an off cell's
Q1 and Q2. Result: toggle_vce worst 1.444 V at slow_cold (2.7 V), vce_limit 1.398 V,
q1_headroom 0.99 V at slow_hot, q2_headroom 0.78 V. The lower tap put the tap follower
at 1.448 V of VCE at slow_cold and 2.7 V, so it got 300 ohm in its collector (1.36 V).
Run: ``signoff sim signoff/varline.toml vce --samples 0``, schematic, all four corners.

Extracted core missed flatness with the line padding
----------------------------------------------------

Cause: each line node carried 37 fF of cap_cmim padding, sized against an estimated 10 fF
of wiring. The extracted core puts about 24 fF of wiring on each line node and 24 fF more
on each Q1 base, so the lines ran slow and mismatched their terminations. With the core
extracted, S21 at 10 GHz fell from 13.83 dB to 11.83 dB at tt, S11 rose to -12.9 dB, and
flatness reached 3.54 dB at slow_hot (limit 3 dB). Fix: the padding is gone. Padding of
3 um and 2.2 um squares gave 2.33 and 2.03 dB of flatness at slow_hot, none gave 1.67 dB,
with 13.40 dB at tt, 11.96 dB at slow_hot and a noise figure of 5.06 dB at slow_hot. Runs:
``signoff sim signoff/varline.toml sp_full noise --corner tt,slow_hot --samples 0``, on the
extracted core.

Stretch noise figure missed at slow_hot
---------------------------------------

The stretch row asks for 4.5 dB at 10 GHz. With the core extracted and 250 pH line
sections it read 5.06 dB at slow_hot and 4.59 dB at fast_hot (4.08 dB at tt). Run:
``signoff sim signoff/varline.toml sp_full sp_low noise --corner
tt,slow_cold,slow_hot,fast_hot --samples 0``, on the extracted core.

Cause. Splitting the output noise by device at slow_hot gave, in units of the source's own
noise, 1.41 for the core, 0.68 for the input line's termination and 0.05 and 0.07 for the
coils and the far termination. The lines were sized for about 100 fF a node, but the
extracted core puts about 127 fF on a base line node (cell input, wiring and the off
cell's collector), so the base line ran at about 44 ohm and a section turned only
0.35 rad at 10 GHz. The termination's noise, carried back along line A and passed to
line B by each cell, then added to about half of its in-phase sum over the four cells. The
resistor is also at 105 C against the 290 K source. A linear hand model of the lines,
fitted to this run and kept outside the project, showed that mismatching the termination
lowers its noise little before the match gives way (0.60 at 100 ohm, with S11 at -8.5 dB).

Attempt 1, kept. Every line section went from 250 to 400 pH and the end sections from 125
to 200 pH, which puts the base line at about 56 ohm, near its termination, and turns a
section through 0.45 rad at 10 GHz. The hand model expected 4.4 dB at slow_hot. Result:
4.46 dB at slow_hot, 4.10 dB at fast_hot, 3.59 dB at tt and 3.16 dB at slow_cold, with the
termination's share down to 0.48 and the core's to 1.20 at slow_hot. S21 at 10 GHz rose
by about 1.6 dB at every corner and flatness fell to 0.95 dB at most, while the worst S22
went from -16.5 to -12.9 dB (fast_hot) and S21 at 40 GHz rose from 14.6 to 17.4 dB at
fast_hot, where mu stays above 2.5. Run: as above, after the change. The margin at
slow_hot is 0.04 dB. Attempts 2 and 3 were not needed.

Model bench read the cell's compression before its bias settled
----------------------------------------------------------------

The first cell transient stepped the 10 GHz drive every 2 ns and read the last nanosecond
of each step. A drive held for 14 ns showed that the gain keeps falling for about 6 ns
after a step, because the base feed and the rail under the cell move with the rectified
drive, so the 2 ns steps gave 1.29 dB where the settled cell gives 1.40 dB (tt, 157 mV).
Fix: the bench holds one drive for 8 ns after a 2 ns small-signal step, reads the last
2 ns, and fails if those differ from the 2 ns before them by more than 0.1 dB. Run: the
model bench by hand at tt on the extracted core, before it was in the configuration.

The same bench's first operating point did not converge (gmin and source stepping both
failed) with the core, cascode bias and control at the bench's own top level, although an
AC deck with the same circuit had converged. Fix: the bench takes every node of the core,
cascode bias and control from the amplifier's own operating point as nodesets.

Model compression point above the transistors'
----------------------------------------------

The model's output 1 dB compression point at 10 GHz and tt lies above the transistor
amplifier's, because the tanh is fitted to one cell into 25 ohm while in the amplifier the
four cells' currents add on line B and swing the last collectors further. The stretch row
op1db_stretch is taken from the model as the specification asks, and doc/linearity.md
gives both figures from `make compression`. Not fixed: fitting isat to the whole amplifier
would no longer take the cell parameters from a cell bench.

Far cell's base bias dropped 1.08 mV on the drawn rails
-------------------------------------------------------

The first ground and rail network of the repaired core put the far reverse cell's base feed
1.076 mV below the mode bias's vbr pin, against the 1 mV that the macro holds, with 20 uA of
base current in each on cell. Cause: the 4 um Metal4 band track over 700 um, and 3 um
channel tracks from the mode bias to the junction columns. Fix: each cell doubles its base
rail's track on Metal5 up to Ccb's plate, and the channel tracks of vbf and vbr are 5 um.
The drop is now 0.914 mV (vbr) and 0.700 mV (vbf). Run: ``make layout``.

Magic found no npn13G2 under an Activ no-fill shape
---------------------------------------------------

The first no-fill marking put every filled layer, Activ and GatPoly included, over the HBT
rows. LVS of varline_core then found 2 npn13G2 where the schematic has 74. Cause: Magic
reads the Activ no-fill purpose (1/23) onto a plane that its npn13G2 recognition sees, and
finds no device under it. Fix: the HBT rows are marked on the metals only; the kit's Activ and
GatPoly fill keeps its own distance from devices. Run: ``signoff run
signoff/varline_core.toml --only lvs``.

Macro's MIM area over the kit's recommended maximum
---------------------------------------------------

The first macro held 181,876 um2 of MIM, over the 174,800 um2 that the kit recommends for a
whole chip (DRC rule MIM.gR, which signoff's DRC runs). Cause: the supply decoupling's
96 pF damped branch was twelve 73 um MIMs. Fix: that branch is a bank of 56 thick-oxide
nMOS gate capacitors (4.4 fF/um2 against 1.5, about 37 ohm each in the kit's model, so
0.7 ohm as a bank in series with the 3 ohm damping resistor), and the macro now holds
117,928 um2 of MIM. Runs: ``signoff run signoff/varline_macro.toml --only drc`` before and
after; the gate capacitance and series resistance were read from an AC sweep of one device
on its own.

TopMetal2 stubs over 30 um wide
-------------------------------

A 60 um TopMetal2 stub from the decoupling's ground pin to the ground bus needed slits (rule
Slt.c.TM2). Fix: every stub from a block's supply or ground pin to a bus is drawn in fingers
of at most 24 um, 3 um apart. Run: ``signoff run signoff/varline_macro.toml --only drc``.

Gates alone on long tracks broke the antenna rules
--------------------------------------------------

The kit's antenna deck found 24 Ant.b violations on the macro: the gates of the dir and mode
buffers on their Metal4 tracks from the macro's edge, and the gates after the two delay
capacitors, whose TopMetal1 top plates carry 640 um2 each. Fix attempt 1: the kit's n+
dantenna on each of the four nets. The antenna check then passed, but the supply and
start-up transients stalled at the first dir or mode edge ("Timestep too small ... trouble
with node d.xdut.xmacro.xcontrol.xdadir.d1#internal"), on the schematic and extracted alike:
the dantenna model has a 0.7 us transit time behind a series resistance of hundreds of
kohm. Fix: a p+ dpantenna in the buffer pMOS well on each net, whose model has none of
that. ``make antenna`` reports no violation, and the transients pass the edges. Runs:
``make antenna``, and ``signoff sim signoff/varline.toml supply --corner tt`` stalled and then
passed.

Beta helper over the npn13G2v limit
-----------------------------------

With every HBT of the macro held to its limit at 2.7 V, the beta helper xqh, whose collector
sat on vcc, reached 2.19 V at tt and 2.25 V at fast_hot against the 2.2 V vce_max of the
npn13G2v model card. Fix: 2 kohm (rppd) in its collector drops about 0.25 V of its current;
it now reaches 1.95 V at fast_hot. Runs: ``signoff sim signoff/varline.toml vce --corner
fast_hot --schematic`` before and after.

Line ends of the drawn macro spoiled the port match
---------------------------------------------------

With the macro drawn, S11 and S22 missed -7 dB at tt (-6.7 and -6.1 dB forward, -6.0 and
-7.0 dB reverse, worst near 18 GHz) and S21 fell from 15.0 to 14.2 dB. Cause: the port
couplings' bottom plates put about 81 fF on pa and pb, the feed from rf1 to the left edge
45 fF on rf1, and the run from tb to choke B 54 fF on tb, none of which the 200 pH end
sections allowed for. A sweep of the end sections on the extracted macro at the four
corners (a scratch deck on the netlist of the run below, not kept) showed that shorter ends
make it worse and longer ones better: with every section at 400 pH the worst match is
-8.7 dB (S22 forward, fast_hot) and S21 at 10 GHz 13.8 dB or more. Fix: every line section
is 400 pH, so each line end is a whole section to a node of about 85 fF. Run: ``signoff sim
signoff/varline.toml sp_full --corner tt`` with the core drawn into the macro.

Model amplifier without the macro's line-end wiring
---------------------------------------------------

With the macro drawn, model_agreement missed at tt (1.56 dB), because the transistor
amplifier's line ends now carry the extracted wiring above while the model amplifier took
its port couplings and terminations from the schematic alone. Fix: the model bench reads
the wiring capacitance of rf1, rf2, pa, pb, ta and tb from the extracted macro of the same
run and adds it to the model amplifier's line ends. Run: ``signoff sim signoff/varline.toml
model --corner tt``.

Stretch noise figure missed in reverse on the macro
---------------------------------------------------

With the macro drawn and every section at 400 pH, the whole ``signoff run
signoff/varline.toml`` gave a noise figure of 4.44 dB forward and 4.66 dB reverse at slow_hot,
so the reverse stretch row (4.5 dB) was missed, where the extracted core alone had met it
with 4.46 dB. Cause: line B's termination node tb carried 54 fF of wiring to choke B in the
far corner, against 20 fF on ta, and the input line's termination sets much of the noise.
Attempt 1: choke B was moved over the mode bias beside line B's termination, which took tb
to 21 fF and rf1's feed from 45 to 36 fF: 4.48 and 4.50 dB (``signoff sim signoff/varline.toml
noise``, four corners). Attempt 2: the two sections into the terminations went to 450 pH,
which lowers the termination's share at 10 GHz in both directions (a scratch sweep of 450 and
500 pH on the noise decks of the run at slow_hot): 4.43 and 4.45 dB, with the worst match at
-8.7 dB (S11 reverse, fast_hot) and flatness 1.32 dB. The same run as attempt 1 after the
change.

Planted cascode-level fault stalled its own transient
-----------------------------------------------------

In a fresh-clone CI run of the macro, the fault off_cascode_on_level (the reverse set's
on-level switch on the forward set's gate) was not counted as caught: its vce run at fast_hot
and 2.7 V stopped at "Timestep too small" at the dir edge at 40 us, in the beta helper, and a
crash is no catch. Fix: the vce bench runs its transient with a current tolerance of 100 pA in
place of ngspice's 1 pA; the faulty circuit then runs through and the good one gives the same
figures to the printed precision. With that tolerance and the vce bench's 100 ns step limit,
the faulty circuit misses vce_limit at all four corners at 2.7 V: 1.70 V at fast_hot, 1.81 V
at tt, 1.87 V at slow_cold and 1.92 V at slow_hot, the largest collector-emitter voltage of any
cell HBT. Runs: ``signoff sim signoff/varline.toml vce --corner CORNER --at vdd=2.7`` on a
scratch copy with the fault's patch applied, after ``make layout`` there.

Cell grounds near the inductance budget
---------------------------------------

With the chip's ground met at the ground landings over the core, the first estimate of each
cell's ground inductance, from its ballast bus up its stack and along its 9 um TopMetal2 strap
to the stripe's middle, was 11.6 to 13.8 pH for a cell alone and up to 15.0 pH with its set of
four fed alike. That is at the 15 pH per cell at which S21 at 10 GHz moves by about 0.3 dB,
the limit of row returns_gain_shift. The strap carries the eight columns' current to the
stripe across the cell, so its width sets most of the figure. Fix: the strap rises to 25 um,
still under the 30 um at which TopMetal2 needs slits, over the ballasts and the Q1 row, where
no other TopMetal2 is drawn; 8.8 to 9.7 pH alone and 9.6 to 10.4 pH with the set. Runs:
``make layout`` with GROUND_STRAP_TOP of 10, 18 and 26 um (18 um gave 10.2 to 12.6 pH).

The same table first showed every forward cell coupled to every other by 5.4 pH, at any
distance. The network had taken each cell's bars in the cell's own coordinates, so the eight
cells' straps and stacks lay on top of each other in the inductance matrix, with couplings of
exactly 1. Fix: the cell's bars are placed into the core's coordinates before they join the
network; the resistances, and so the DC drops, did not change.

Choke bypass resonant with the supply bus
-----------------------------------------

The first bypass at each choke's supply end was 11 pF of MIM straight to ground. The returns
bench at tt put it at the choke's end of its supply loop, 0.41 nH (choke B) and 0.68 nH
(choke A) back to the decoupling, and the two resonated near 2 GHz: S21 forward fell to
12.7 dB at 2 GHz against 15.25 dB with no loops at the pins, and the flatness of that run grew
from 0.85 to 3.68 dB. Fix: the bypass capacitors return to ground through 10 ohm of rsil,
about the loops' characteristic impedance. A scratch copy of the run's netlist with 6 and
12 ohm in series gave 14.73 and 14.98 dB at 2 GHz; with the drawn 10 ohm the run's flatness is
1.33 dB. Runs: ``signoff sim signoff/varline.toml returns --corner tt`` before and after, and
the scratch decks by hand at tt.

First drawing of the bypasses and port grounds
----------------------------------------------

The first macro with the port groups and the bypasses failed LVS and DRC. Each bypass had its
ground on an edge pin alone, so the macro's gnd was in three pieces joined only outside it;
port 1's lower ground, drawn as the ground bus widened, was 50 um of TopMetal2 without slits
(Slt.c.TM2); and choke A's bypass put TopVia2 arrays over those of choke A's landing on the
bus (TV2.b, 165 places). Fix: choke A's bypass has a strip up to the ground bus and stands
left of the landing, choke B's bypass takes its ground along the top edge from a column over
the supply riser, and port 1's lower ground is a strip of its own over the bus, joined to it
by the bridges. Run: ``signoff run signoff/varline_macro.toml``, SIGNOFF PASS after the fix.

Own-ground copies shadowed by the macro's schematic
---------------------------------------------------

With ``--schematic`` the returns bench's netlist holds the macro's schematic, gain_cell and
mode_bias included, beside the bench's own copies of the same names whose ground is the node
"ground". ngspice took the schematic's cells, grounded at 0, so the network under them carried
nothing: the schematic run gave a gain shift of 0.016 dB against 0.215 dB in the extracted
run at tt. Fix: the copies are named gain_cell_own and mode_bias_own; the schematic run then
gives 0.215 dB as well. Runs: ``signoff sim signoff/varline.toml returns --corner tt`` with and
without ``--schematic``. The extracted runs, whose netlist holds no gain_cell, were not
affected.

vce bench stalls on the schematic at slow_cold (open)
-----------------------------------------------------

On the macro's schematic at slow_cold and 2.7 V the vce bench stops at "Timestep too small" at
10.02 us, just after the first dir edge, in the beta helper xqh. The extracted macro runs
through at every corner in CI, and the same schematic run stops the same way with the
bench's former 10 ns step and on the layout before the ground landings, so neither the step
limit nor this macro's changes brought it. It has not been mended; the README's schematic
columns show the rows of the vce bench as not measured. Runs: ``signoff sim
signoff/varline.toml vce --corner slow_cold --at vdd=2.7 --schematic`` on the current deck, on
the deck with ``tran 10n 60u``, and on the commit before the landings.

Start-up bench stalls on the 1 ms ramp (mended in the bench; the crossing not rerun)
-----------------------------------------------------------------------------------

With the 1 ms ramps stepped at up to 1 us, the start-up bench stopped at "Timestep too small"
on an npn13G2 of the extracted macro: in ``make crossings`` 270 us into the low-power ramp at
crossing typical_cold_low (tt, -40 C) and 2.7 V, so rows ramp_vce, ramp_bias_vce and
ramp_bias_v_vce have no value there in doc/crossings.rst; and, once the macro was redrawn to
the kit's wide-line spacing, 178 us into the ramp at corner fast_hot in ``make signoff``, so
seven start-up rows had no value and the sign-off failed. Cause: the timestep control of
ngspice, not the circuit. Fix: benches/startup.sp now steps its 1 ms ramps at up to 250 ns. On
a copy of the bench so stepped, the crossing ran through and met the three rows with 1.409 V,
1.346 V and 1.725 V (extracted macro, the layout before the redraw), and on the bench itself
all eight start-up runs of the redrawn macro ran through and met every row. ``make crossings``
has not been rerun with the bench as it is now. Runs: ``signoff sim
signoff/crossings/varline.toml startup --corner typical_cold_low --at vdd=2.7 --samples 0``
with both decks, ``make signoff`` and ``signoff sim signoff/varline.toml startup``.

Space beside wide lines below the kit's M2.e and TM2.bR (mended)
----------------------------------------------------------------

A run of the macro found 14 places under M2.e and 6 under TM2.bR that signoff's DRC did not
show: the decoupling bank's Metal2 vcc lines 0.21 um from its dd sheets, and TopMetal2 lines
wider than 5 um 2 to 3.99 um apart over more than 50 um (choke A's bypass fingers and the ground
strip beside them, port 1's lower ground over the ground bus, each port coupling beside its
ground stripe). Cause: those gaps were drawn to the plain minimum space, and the kit's deck checks
each metal against its own wide part, so two wide lines side by side escape it. Fix: the layout
keeps kit.WIDE_LINE_SPACE, and ``make spacing`` checks these rules in CI. Runs: ``make spacing``
on the layout before and after (20 violations, then 0), and the CI run of 9425ba4.
