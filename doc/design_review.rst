Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each
finding below was worked as a concrete case before any design work. The table keeps each
finding, its severity, the fix taken in the circuit, and the bench or row that covers it.
Rows 12 to 14 are cases from a second reading of the plan, entered here because they held.
Rows 15 to 21 are cases found in the landed amplifier, by simulation or by reading its
netlists, each run with the shortest bench that shows it before it was fixed. Row 22 is a
case from the reading of the plan for the drawn core and the model, entered when the model
landed. Rows 23 to 33 are cases from a layout review of the drawn core and the reading of the
plan for the placeable macro, each with the repair that the macro brought. Rows 34 to 41 are
cases from a review of the drawn macro's RF returns and of the CI time, each with its repair.
Row 42 is a case from a reading of the documents against the current design.

.. list-table::
   :header-rows: 1
   :widths: 4 22 9 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain treated the HBT as ideal. With four emitters and 12 ohm of degeneration the
       model's emitter resistance and high-injection knee leave S21 near 8.7 dB at tt.
     - serious
     - Q1 and Q2 of eight single-emitter devices, each emitter with its own 40 ohm
       ballast (5 ohm for the device).
     - One-cell bench ``cell`` at every corner (gm_eff in doc/failures.rst), rows
       gain_typ, gain_fwd, gain_rev and gain_mismatch.
   * - 2
     - Gain fails at slow process and 105 C, a corner that CI did not run.
     - serious
     - Corner slow_hot is run. Ballast in rppd (170 ppm/K), PTAT cell current, and a
       reference base path that copies the cell's base resistor.
     - Every row at slow_hot.
   * - 3
     - Noise budget ignored the hot corners. With 50 fF nodes the base-line termination's
       share reaches 0.88 and NF 5.5 to 6 dB at fast_hot.
     - serious
     - Line nodes padded to about 100 fF, eight-emitter cells, 296 fF base coupling.
     - Rows nf_fwd and nf_rev at every corner. The noise bench prints the shares of
       both terminations and both cell sets.
   * - 4
     - A follower on a plain divider gives T = 0.82 VCC - VBE, 1.50 V at fast_hot, so the
       off Q1 sits at the VCE limit.
     - serious
     - Two diode-connected npn13G2 at the bottom of the divider, so T = VCC/2.
     - Rows vce_limit and vce_mismatch at 2.7 V at every corner.
   * - 5
     - Bias HBTs above BVceo at 2.7 V, where avalanche reverses the base current.
     - serious (device safety)
     - Every bias npn13G2 stays at or below 1.5 V. Devices whose collector must sit near
       vcc are npn13G2v.
     - Own row bias_vce at 2.7 V.
   * - 6
     - A 40 ohm termination ripples S21 by about 0.7 dB per line.
     - minor
     - RT is 50 ohm in rppd, with Ct of 2.7 pF against the 6 nH choke.
     - Rows flat_*, s11_* and s22_*.
   * - 7
     - The base current through the 5 kohm feed drops 77 mV at slow_hot and low-power S21
       falls to about 4.1 dB.
     - minor
     - The reference device's base is fed through eight copies of the cell's base
       resistor, with a beta helper.
     - Rows low_gain_* at slow_hot.
   * - 8
     - DC drops budgeted at the 27 C current leave Q2 about 0.5 V of VCE at 2.3 V and 105 C.
     - minor
     - Chokes kept at 6 nH (25 ohm). No gain is bought with cell current.
     - Own row q2_headroom (0.4 V, the lower end of the HBT model's range).
   * - 9
     - An nMOS alone passing T = 1.15 V has 0.1 to 0.2 V of overdrive at 2.3 V, ss, -40 C.
     - minor
     - Every switch to T is an nMOS and pMOS pair.
     - Rows vce_limit at slow_cold, own row toggle_vce.
   * - 10
     - A dir change dumps the cascode-base charge of the set that turns off into T.
     - minor
     - 96 pF on T against 4 pF of switched cascode-base capacitance (24 times).
     - Dir toggle in the vce bench, own row toggle_vce.
   * - 11
     - A fast ramp can start the PTAT loop by displacement current alone and hide a dead
       start-up branch.
     - minor
     - The start-up bench also ramps over 1 ms and reports the smaller PTAT current.
     - Row startup_bias.
   * - 12
     - A PTAT loop left in its low state after a ramp meets every locked row, because the
       AC and noise benches solve their own operating point.
     - serious
     - The start-up bench compares the PTAT and cell currents at the end of every ramp,
       in both modes, with the operating point that the gain benches use.
     - Own rows startup_ptat_state and startup_cell_state (5 %).
   * - 13
     - An iref pin two VBE above ground leaves a user's current source about 0.4 V at
       2.3 V and -40 C, and an ideal bench source hides it.
     - serious
     - The iref pin is a single diode-connected npn, at one VBE. Every bench feeds iref
       from a kit pMOS mirror off the supply.
     - Own row iref_headroom (vcc less the pin voltage, at least 1.2 V).
   * - 14
     - No bench shows the phase margin of the mirror's beta-helper loop or of the PTAT loop.
     - minor
     - See row 20.
     - See row 20.
   * - 15
     - A dir change overstresses the set being turned on (fast_hot, 2.7 V, 10 ns dir edge
       through 1 kohm). Its Q1 base rail rises in 2 ns but its cascode base rail needs 30 ns
       through the 4u/0.4u pMOS, so Q1 conducts under a low cascode base, the middle node
       falls to 0.72 V and Q2 reaches 1.90 to 1.92 V of VCE. The old row toggle_vce looked
       only at the cells turned off.
     - serious (device safety)
     - control sequences every dir change with two RC delays and gates: the new set's
       cascode base rail rises at the edge through a 40 um pMOS, its Q1 rail follows about
       20 ns later, and its middle-node clamp lets go about 7 ns after that. The old set is clamped
       at the edge and its cascode rail falls with its Q1 rail through the slower tap switch.
       The tap sits at 0.43 vcc plus a VBE share, so a clamped Q1 under a raised cascode
       base stays under 1.5 V. Three attempts are recorded in doc/failures.rst.
     - Own row toggle_vce (every cell HBT of both sets, both dir edges and both mode
       edges, at 2.7 V, every corner) and own row ramp_vce (both supply ramps, both modes).
   * - 16
     - The on-level pass pMOS (4u/0.4u) drops 244 mV of 74 uA of Q2 base current at
       slow_hot, so the on cell's Q1 has 0.82 V of VCE at its terminals. No row looked at Q1.
     - serious
     - The pass pMOS is 40u/0.4u (four fingers).
     - Own row q1_headroom (at least 0.9 V, every corner).
   * - 17
     - The pMOS halves of several pass gates do no work (slow_cold, 2.3 V). In the off-state
       middle-node and cascode-rail pairs the pMOS has 27 mV of overdrive and 51 kohm
       against the nMOS's 4 kohm. The rail and sense pMOS see 0.94 V of VSG against a
       1.18 V threshold, and the nMOS of the mode gate-line pair is off at every corner.
     - minor
     - Each of those switches is the one device that conducts, sized at its worst corner:
       an 8 um nMOS clamp (1.6 kohm at slow_cold), 4 um nMOS tap switches, 32 um nMOS rail
       switches, a pMOS alone on the gate line. The rail sense became an always-on 1 um
       replica of the rail switch, so the helper loop stays closed while both rails are off.
     - Rows vce_limit, toggle_vce and gain_* at every corner; the crossings table.
   * - 18
     - ``rfreduce worst`` picked from whatever entries a measure file held, so a file cut at a
       line end, a ``print`` line that ngspice dropped after a failed ``meas ... when``, or a
       repeated name gave exit 0 and a worst value from fewer entries.
     - serious
     - ``worst`` needs ``--expect`` patterns that name every entry, and fails on a missing,
       extra or repeated one.
     - tests/test_worst.py and tests/test_bad_inputs.py, including a deck whose print line
       ngspice drops.
   * - 19
     - Three "value at tt" cells of the README's results table came from other corners.
     - minor
     - doc/results.py generates the tables from values.csv (``make results``), with each
       column labelled by the command that made it.
     - tests/test_results.py.
   * - 20
     - The pending loop item asked for phase margin over iref pin capacitance, but the iref
       pin lies inside neither loop.
     - minor
     - A loop-gain bench breaks the beta-helper loop at the helper's base and the PTAT loop
       at its mirror, on a copy of mode_bias that it makes at run time, with voltage and
       current injection, so it runs on the schematic. An iref step bench with 0, 10 and
       50 pF on the pin runs on the drawn core, extracted. Both loops were stable at every
       corner and mode (helper phase margin 64 degrees or more, PTAT loop gain -9.5 dB or
       less where its phase is 180 degrees, in ``signoff run signoff/varline.toml``, bench loop,
       schematic).
     - Benches loop and iref_step, own rows helper_phase_margin, ptat_loop_gain and
       iref_step_overshoot; tests/test_loop_gain.py checks the method on decks with a known
       answer.
   * - 21
     - The 17 npn13G2v of mode_bias took the model's 2.5 um emitter, while the kit's drawn
       npn13G2V cell has 1.0 um, so LVS would refuse all 17 and the extracted mirror would
       not be the simulated one.
     - serious
     - Every npn13G2v has le=1u, and the bias corners were closed again on that device.
     - LVS of varline_core; rows low_current_*, startup_* and core_current at every corner.
   * - 22
     - Once the core is drawn and flat, a one-cell bench on the schematic gain_cell fits the
       model to a netlist that the amplifier no longer uses, and a DC drive sweep never
       compresses a cell whose input is coupled through Cb.
     - serious
     - The model bench instantiates the extracted core with its cascode bias and control at
       its own top level, takes each cell position's two-port admittance at 10 GHz with every
       line node at its amplifier DC voltage and terminated in 25 ohm, and takes isat from a
       10 GHz transient on cell 2 into the same terminations, held until the bias settles.
     - Row model_agreement at every corner, 0.069 dB at most (slow_cold), in ``signoff run
       signoff/varline.toml`` with the core extracted; tests/test_model.py recovers known
       parameters of the Verilog-A cell through the same reduction.
   * - 23
     - The core's only gnd label sat at its right end, so the on cells' 18 mA ran up to 600 um
       along the 8 um Metal4 and Metal5 rail. A copy of the schematic core with that rail in
       its ground lifted the mirror's ground 41 mV and spread the forward cells' currents from
       0.55 to 0.72 mA an emitter; S21 at 10 GHz fell from 16.0 to 14.7 dB and flatness grew
       to 3.3 dB. The sign-off extracts capacitance only, so no row saw it.
     - serious
     - Each cell's ballast bus is stacked up to a TopMetal2 strap that meets a TopMetal2 stripe
       at its pair boundary; the five stripes are gnd pins on both edges of the core. The
       reference's ballast takes its ground from the first stripe through its own stack and
       strap. The base rails are doubled on Metal5.
     - ``make layout`` writes the network from the drawn rectangles and prints its drops, all
       under 1 mV (doc/ground.rst). The ground bench runs the core on that network at every
       corner: rows ground_current_spread, ground_current_shift, ground_gain_shift and
       ground_flatness_shift.
   * - 24
     - The core's ports were labels only, with no pin shapes, the rail ports 1 um boxes inside
       the last cell, no boundary and an L-shaped outline.
     - minor
     - Every port of the core and of the macro is a pin shape on its metal at an edge with its
       label; both have a prBoundary and a rectangular outline, and the macro a LEF.
     - LVS of varline_core and varline_macro, and signoff's lef check of the macro.
   * - 25
     - Nothing was marked no-fill, so the chip's fill would land on the line pads and the HBT
       rows and load the line nodes; blanket NoFillerStack cells would break the chip's density.
     - serious
     - No-fill layer by layer: every filled layer over the coil sites and the line pads, the
       metals over the HBT rows, and the metals next to the plates over every MIM.
     - ``make density`` (the kit's density deck on the macro in an 800 um frame that the kit's
       filler fills) and ``make antenna``, both in CI.
   * - 26
     - Ccb returned to ground through Via4 on the left part of its plate only, then through
       25 um of 1.6 um Metal3.
     - minor
     - Via4 arrays join the rail's Metal4 to its Metal5, Ccb's bottom plate included, along
       the whole cell.
     - DRC and LVS of varline_core and varline_macro.
   * - 27
     - Only the core was drawn, a third of the on-chip area, so a chip team could not place
       the amplifier.
     - serious
     - varline_macro holds the core, the cascode bias, the control block, the line ends and
       the decoupling with their wiring, and a site for each coil, sized from a stated
       formula for the kit's octagonal spiral. The top level is the macro and its coils.
     - ``signoff run signoff/varline_macro.toml`` (DRC, LVS, lef, row macro_tap, layout fault
       macro_tap_unrouted) and every row of ``signoff run signoff/varline.toml`` on the
       extracted macro.
   * - 28
     - The noise groups matched device names, but the extracted netlist numbers its devices,
       so the cell groups found only each cell's labelled first emitter (share_cells_f 0.042
       at slow_hot against 0.43 for the whole core).
     - minor
     - rfreduce noise reads the run's flat netlist and puts a device in a group when one of
       its nets carries the group's name, or when it links through an unnamed two-device net
       to a member.
     - tests/test_noise.py on a flat cell with numbered devices; the noise bench's shares.
   * - 29
     - The 17 npn13G2v of the mode bias were in no collector-emitter row, the ramps probed the
       cell HBTs only, and the datasheet claimed 1.5 V for every bias HBT. The beta helper,
       its collector on vcc, reached 2.25 V at fast_hot against its 2.2 V vce_max.
     - serious
     - Every HBT of the macro is probed in DC, across the edges and through the ramps. The
       helper has 2 kohm in its collector.
     - Rows bias_vce, bias_v_vce, ramp_bias_vce and ramp_bias_v_vce at 2.7 V.
   * - 30
     - The macro's MIM area, 181,876 um2, was over the kit's recommended 174,800 um2 for a
       whole chip.
     - minor
     - The damped supply decoupling is a bank of thick-oxide nMOS gate capacitors.
     - signoff's DRC of varline_macro (rule MIM.gR).
   * - 31
     - Gates alone on long tracks and on the delay capacitors' top plates broke the antenna
       rules (24 violations), and the kit's n+ antenna diode stalled the transients.
     - minor
     - A p+ dpantenna in the pMOS well on dir, mode and both delay nodes.
     - ``make antenna``; the supply, vce and start-up transients.
   * - 32
     - The model bench listed the core, cascode bias and control as cells, and the loop bench
       the bias blocks; with the macro as the only drawn leaf both would run on a schematic
       periphery or be refused.
     - serious
     - The model bench lists varline_macro and coil, instantiates the macro at its decks' top
       level with its flat names and loads the model's line ends with the macro's extracted
       wiring; the loop bench breaks its own schematic copies of the mode bias, core and
       macro with the coils alone as cells.
     - Rows model_agreement, op1db_stretch, helper_phase_margin and ptat_loop_gain.
   * - 33
     - ``make sim``, as the README gives it, failed on a fresh clone, because it built neither
       the layout nor the model.
     - minor
     - make sim depends on layout and model.
     - ``make sim BENCH=sp_full CORNER=tt`` and ``make sim BENCH=model`` on a fresh clone.
   * - 34
     - signoff extracts capacitance only, so no figure saw the inductance of the drawn returns.
       A 12 by 260 um TopMetal2 stripe has about 0.2 nH, and 50 pH in each cell's ground moves
       S21 by 1 dB.
     - serious
     - layout/inductance.py gives every drawn piece its partial self-inductance and its
       mutual inductance with every parallel piece (Ruehli), and ``make layout`` writes the
       core's ground and rail network with them and the loops of the port feeds and supply
       paths. A pending row starting 'tool:' records the stand-in.
     - tests/test_inductance.py (a bar against the closed form, a bar in pieces, strips
       against their plane, a two-wire line, garbled inputs, the written file in ngspice);
       the hairpin test of tests/test_returns.py; the tables of doc/ground.rst.
   * - 35
     - Each cell's ground reached the chip only along a stripe 150 to 260 um long to an edge
       pin, and the coil sites stood between the core and both edges.
     - serious
     - The stripes over the core are ground landings, gnd pins that the chip's ground meets
       beside the cells, and each cell's strap is 25 um high: 8.8 to 10.4 pH from each cell's
       ballast bus to its landing.
     - Rows returns_gain_shift and returns_flat_shift at every corner, both directions; the LEF
       check of varline_macro.
   * - 36
     - rf1 had a 310 um and rf2 a 217 um TopMetal2 feed with no ground beside it, the nearest
       gnd pin 340 um from rf2.
     - serious
     - Each port is a ground-signal-ground group at an edge, a coplanar feed near 50 ohm with
       its grounds bridged under the signal. rf2 rises 95 um to the top edge; rf1 keeps its
       300 um to the left edge, because its coupling stays beside line A's first site.
     - Row returns_match, with each feed's loop at its pin; DRC, LVS and lef of varline_macro.
   * - 37
     - The decoupling sat 817 um along the supply bus from the vcc pin, and choke A's supply
       end 450 um beyond it, while the benches put the bond wire on the decoupled node.
     - serious
     - The decoupling stands next to the vcc pin, and each choke's supply end has an 11 pF
       bypass beside its site, damped by 10 ohm because an undamped one resonated with the
       bus near 2 GHz (doc/failures.rst).
     - Rows returns_match and returns_mu, with the vcc pin's and each choke's supply loop.
   * - 38
     - The ground bench grounded the whole mode bias at the reference's node and left the drawn
       branch of the bias's own ground floating.
     - minor
     - The bench's copy of the mode bias returns the reference's ballast to the reference's
       node and the rest of the block to its own ground pin, as drawn.
     - The ground rows; tests/test_returns.py on the copy.
   * - 39
     - The lines were sized for the extracted line nodes, so the schematic copies on which the
       cell grounds are judged are mismatched (S22 -5.7 dB at fast_hot) and cannot give match
       or mu.
     - minor
     - The returns bench judges match and mu on the extracted macro with the feeds' and
       supply's loops at its pins, and moves the bypass capacitors from its one vcc node to the
       chokes' ends, where they are drawn.
     - Rows returns_match and returns_mu; tests/test_returns.py on the netlist copy.
   * - 40
     - CI took 74 minutes against an aim of 30. Each 1 ms start-up ramp stepped at 50 ns took
       20,000 steps of the extracted amplifier, 13 to 29 minutes a run.
     - minor
     - The 1 ms ramps step at up to 1 us and the vce bench's flat states at up to 100 ns; the
       figures agree with the old decks within 11 uV on the ramps and 0.24 mV on the vce bench
       at tt, slow_cold and fast_hot.
     - The CI time stated in the README; rows startup_time, ramp_vce, vce_limit and
       toggle_vce; the circuit fault, caught at every corner.
   * - 41
     - The first estimate of the cell grounds took each cell's bars in the cell's own
       coordinates, so all eight cells coupled by exactly 1 in the inductance matrix.
     - minor
     - Each cell's bars are placed into the core's coordinates before they join the network.
     - The per-cell table of doc/ground.rst, whose far cells no longer couple by a fixed
       5.4 pH.
   * - 42
     - Tables and curves came from the revision before the macro; no supply rise time was
       given; iref was called every cell current's reference.
     - minor
     - All regenerated; the 1 us rise and iref's share stated.
     - Their make targets.
