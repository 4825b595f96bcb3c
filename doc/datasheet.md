# Varline datasheet

Varline is a bidirectional distributed amplifier, a hard macro on IHP SG13G2 for the shared
transmit and receive path of a wideband phased-array chip, where it sits between the antenna
switch and the beamformer. It amplifies from 2 to 20 GHz between rf1 and rf2 in either
direction without an SPDT. Two lumped artificial lines are shared by a forward and a reverse
set of four cascode gain cells, and the dir pin selects the set that conducts while the other
set is held off. The mode pin selects full or low-power bias. The macro contains its own
bias, control and supply decoupling, so you supply it with vcc, a 100 uA reference current
and two logic levels.

## Block diagram

```
                          line A (sections a0 to a4)
        Cp            a0         a1         a2         a3         a4       Ct   RT
 rf1 o--||--------+----L----A1----L----A2----L----A3----L----A4----L----+--||--/\/\--o gnd
                            |          |          |          |          |
                          F1 R1      F2 R2      F3 R3      F4 R4        +--choke--o vcc
                            |          |          |          |
 gnd o--/\/\--||--+----L----B1----L----B2----L----B3----L----B4----L----+--||--o rf2
        RT    Ct  |   b0         b1         b2         b3         b4       Cp
    vcc o--choke--+       line B (sections b0 to b4, the mirror of line A)

 Fk: forward cell, base on Ak, collector on Bk
 Rk: reverse cell, base on Bk, collector on Ak

  mode o--+               modex, modeb, enf, enfb, enr, enrb
          +--> control -------------------------------+
   dir o--+    (dir sequence)                         |
                 |   |                                v
                 |   |               iref o----> mode bias ---------> vbf, vbr (Q1 bases)
                 |   |                           (HBT mirror, PTAT)
                 |   +--- clf, clr ---------------------------------> middle-node clamps
                 +------- cdf, cdr ---> cascode bias ---------------> cbf, cbr (Q2 bases), tap
```

Everything above except the twelve coils is drawn as one block, varline_macro: the core
(the eight gain cells, their off-state switches and the mode bias), the cascode bias, the
control block, the port couplings Cp, the terminations Ct and RT, and the supply decoupling.
The ten line sections and the two chokes stay lumped models, each attached at a coil site of
the macro, where your chip places a spiral inductor of that value (see Placing the macro).

## Pins

| pin | type | function |
|---|---|---|
| rf1 | RF, 50 ohm | port 1, input when dir is low and output when dir is high. AC-coupled on chip. TopMetal2 on the left edge, the signal of a ground-signal-ground group |
| rf2 | RF, 50 ohm | port 2, output when dir is low and input when dir is high. AC-coupled on chip. TopMetal2 on the top edge, the signal of a ground-signal-ground group |
| vcc | supply | 2.3 to 2.7 V. TopMetal2 on the left edge, under the ground bus's gnd pin, and the supply terminal of each choke site |
| gnd | ground | TopMetal2: the five ground landings over the core, the grounds of both port groups, the ground bus end and the ground column on the left edge, every ground stripe's end and choke B's bypass on the top edge, and choke A's bypass on the bottom edge |
| iref | current input | 100 uA sunk by the macro, the reference of the part of each cell current that the mode bias mirrors from it (see Operating conditions). Metal4 on the left edge |
| dir | logic input | low: rf1 to rf2 (forward cells on), high: rf2 to rf1 (reverse cells on). Metal4 on the left edge |
| mode | logic input | low: full bias, high: low-power bias. Metal4 on the left edge |
| pa, a1 to a4, ta | coil terminals | line A: the terminals of the coil sites under the core, TopMetal2 |
| tb, b1 to b4, pb | coil terminals | line B: the terminals of the coil sites over the core, TopMetal2 |

Each coil site has two terminals, one on each node that its coil joins, so a node between
two sections (a1, say) is a pin at both sites. The nodes ta and tb are also the chokes' line
terminals, and vcc their supply terminals.

## Operating conditions

| parameter | condition |
|---|---|
| supply, vcc | 2.3 to 2.7 V, nominal 2.5 V, through about 1 nH of bond wire |
| supply rise time | from zero to its final value in 1 us or longer, as the start-up testbench ramps it |
| temperature | -40 to 105 C |
| reference current, iref | 100 uA into the pin, from a current source referred to vcc |
| iref source compliance | the source must work with vcc less the pin voltage across it (row iref_headroom) |
| capacitance on iref | up to 50 pF |
| dir and mode levels | 0 V for low and vcc for high, static CMOS levels |
| RF source and load | 50 ohm |

vcc must never exceed 2.7 V, not even during a ramp, because the rows that hold every HBT of
the macro to its rating are checked at 2.7 V, in every state, across every dir and mode edge
and through supply ramps from zero of 1 us and of 1 ms. Every npn13G2, in the cells and in
the bias, is held at or below 1.5 V of collector-emitter voltage (rows vce_limit,
toggle_vce, ramp_vce, bias_vce and ramp_bias_vce). The mode bias's npn13G2v, whose model
card gives a vce_max of 2.2 V, are held at or below 2.2 V (rows bias_v_vce and
ramp_bias_v_vce). The macro contains its own supply decoupling, damped against 1 nH of bond
wire, beside the vcc pin, and a damped bypass at each choke's supply end. A supply feed with
much more inductance has not been simulated.

Each cell current is the sum of two parts that the mode bias adds at its mirror node: a copy
of iref and a copy of the current of its PTAT stage. The PTAT stage gives the larger part
and runs without iref, so the cells stay biased when no reference flows, and removing iref
does not turn the amplifier off. An error in your reference moves the cell currents, and
with them gain, noise figure and power, by only part of that error. The iref pin sits one
VBE above ground. Every testbench of the amplifier feeds it from a pMOS mirror off the
supply, as a bias block on your chip would, and row iref_headroom gives the voltage left
across that source. A step of iref settles without ringing with up to 50 pF on the pin (row
iref_step_overshoot).

dir and mode connect only to gates in the control block, which runs from vcc, so drive them
from logic on the same supply. The testbenches drive both pins through 1 kohm, and the vce
testbench switches them with 10 ns edges.

The RF ports are coupled through on-chip capacitors and carry no DC, so connect them directly
to 50 ohm lines without a DC block. The match and gain rows hold for 50 ohm on both ports.
The largest signal is set by the cells' compression and by the collector-emitter rating of
the HBTs, since the RF swing on the lines adds to the DC voltage that row vce_limit holds.
Compression and intercept across the band come from the Verilog-A model (see Curves), and
one transistor check at 10 GHz and tt gives the output power at which the peak
collector-emitter voltage of a cell HBT reaches 1.5 V (doc/linearity.md). Keep the output
below that level in service.

## Modes and switching

### Direction and mode

| dir | mode | cells on | signal path |
|---|---|---|---|
| low | low | forward, full bias | rf1 to rf2 |
| high | low | reverse, full bias | rf2 to rf1 |
| low | high | forward, low-power bias | rf1 to rf2 |
| high | high | reverse, low-power bias | rf2 to rf1 |

In the set that is off, the Q1 base rail is grounded at the mode bias, and the cascode bases
and the middle nodes are held at a tap near half the supply. The off cells then load the
lines with their junction capacitance only, and share the line voltage between their two
HBTs (row vce_limit). In low-power mode the mirror ratio is lowered. The supply current and
the gain that you can expect are in rows low_current_fwd, low_current_rev, low_gain_fwd and
low_gain_rev.

### Direction changes

dir can change while the supply is up. The control block turns each dir edge into a
sequence, timed by two RC delays, so that no HBT of either set sees more than 1.5 V on the
way (row toggle_vce, checked at 2.7 V across both dir edges and both mode edges).

| step | set being turned on | set being turned off |
|---|---|---|
| at the edge | cascode base rail rises to the on level | middle nodes clamped to the tap |
| after the first delay | Q1 base rail driven by the mirror | Q1 base rail grounded, cascode base rail falls to the tap |
| after the second delay | middle-node clamps released | stays clamped |

The order matters because a Q1 that conducts under a cascode base still at the tap pulls its
middle node down, and Q2 then takes nearly the whole line voltage. Allow 100 ns after a dir
edge before you rely on the gain. No testbench measures the gain while the bias settles after
an edge, so this time is a margin over the sequence and not a measured figure. The
testbenches space dir edges 10 us apart, and a faster pattern has not been simulated.

mode can also change with the supply up, and both of its edges are covered by row
toggle_vce. The time that the gain takes to settle after a mode edge has not been measured.

### Start-up

The mode bias contains the only self-biased loop of the macro, a PTAT stage with a start-up
branch, and needs no start signal. The start-up testbench ramps the supply from zero in 1 us
and again in 1 ms, in both modes, with dir held low and iref from a pMOS mirror on the
ramping supply. The bias must settle (row startup_time), the PTAT stage must start after the
slow ramp as well as the fast one (row startup_bias), and both the PTAT and the cell currents
must end at the operating point that the gain testbenches use (rows startup_ptat_state and
startup_cell_state). Row ramp_vce holds the cell HBTs under 1.5 V during these two ramps.

Let vcc rise from zero in 1 us or longer. A much faster ramp fails: line B, which holds the
forward cells' collectors, follows vcc through its choke within nanoseconds, while the
cascode base rail and the tap charge through their capacitors over tens to hundreds of
nanoseconds, so the on cells' cascode HBTs take nearly the whole supply, far above 1.5 V,
until their base rail arrives, and vcc rings through the bond wire to above 2.7 V at the
pin. If iref on your chip arrives after vcc, or dir is high during the ramp, that case has
not been simulated.

## Performance

The first table holds every row of the specification, including the stretch rows and the
rows of the Verilog-A model, and the second the project's own rows. The corners are those of
the sign-off.

<!-- performance begin -->
These tables were generated by `make datasheet` from `signoff run signoff/varline.toml`
(build/signoff/varline/spec/values.csv). The run simulated the whole of varline_macro, every
block drawn in it, from its extracted layout, and the cells outside it (coil) from their
schematics. The loop and ground benches list no drawn cell and simulate their own schematic
copies of the blocks. The typical value is taken at tt, at the corner's own supply and
temperature unless the condition names others. The worst value is taken over every corner,
supply, temperature and sample that the row ran.

| corner | process | vcc | temperature | device models |
|---|---|---|---|---|
| tt | tt | 2.5 V | 27 C | typical |
| slow_cold | ss | 2.3 V | -40 C | wcs (HBT, resistors, capacitors) |
| slow_hot | ss | 2.3 V | 105 C | wcs (HBT, resistors, capacitors) |
| fast_hot | ff | 2.7 V | 105 C | bcs (HBT, resistors, capacitors) |

| row | parameter | condition | limit | typical (tt) | worst (where) | source |
|---|---|---|---|---|---|---|
| gain_typ | S21 at 10 GHz, full mode, worse direction, typical corner | tt | >= 10 dB | 15.95 dB | 15.95 dB (tt) | extracted layout, `signoff run` |
| gain_fwd | S21 at 10 GHz, full mode, port 1 to port 2 | every corner | >= 10 dB | 15.96 dB | 14.42 dB (slow_hot) | extracted layout, `signoff run` |
| gain_rev | S21 at 10 GHz, full mode, port 2 to port 1 | every corner | >= 10 dB | 15.95 dB | 14.4 dB (slow_hot) | extracted layout, `signoff run` |
| flat_fwd | largest \|S21(f) - S21(10 GHz)\| from 2 to 20 GHz, full mode, forward | every corner | <= 3 dB | 0.8417 dB | 1.338 dB (fast_hot) | extracted layout, `signoff run` |
| flat_rev | largest \|S21(f) - S21(10 GHz)\| from 2 to 20 GHz, full mode, reverse | every corner | <= 3 dB | 0.8269 dB | 1.328 dB (fast_hot) | extracted layout, `signoff run` |
| flat_low_fwd | largest \|S21(f) - S21(10 GHz)\| from 2 to 20 GHz, low-power mode, forward | every corner | <= 3 dB | 0.8029 dB | 1.346 dB (slow_hot) | extracted layout, `signoff run` |
| flat_low_rev | largest \|S21(f) - S21(10 GHz)\| from 2 to 20 GHz, low-power mode, reverse | every corner | <= 3 dB | 0.7877 dB | 1.3 dB (slow_hot) | extracted layout, `signoff run` |
| s11_fwd | worst S11 from 2 to 20 GHz, full mode, forward | every corner | <= -7 dB | -9.606 dB | -9.477 dB (slow_cold) | extracted layout, `signoff run` |
| s22_fwd | worst S22 from 2 to 20 GHz, full mode, forward | every corner | <= -7 dB | -10.87 dB | -9.368 dB (fast_hot) | extracted layout, `signoff run` |
| s11_rev | worst S11 from 2 to 20 GHz, full mode, reverse | every corner | <= -7 dB | -9.947 dB | -8.569 dB (fast_hot) | extracted layout, `signoff run` |
| s22_rev | worst S22 from 2 to 20 GHz, full mode, reverse | every corner | <= -7 dB | -11.14 dB | -11.14 dB (tt) | extracted layout, `signoff run` |
| nf_fwd | noise figure at 10 GHz, full mode, forward, source at 290 K | every corner | <= 5.5 dB | 3.573 dB | 4.425 dB (slow_hot) | extracted layout, `signoff run` |
| nf_rev | noise figure at 10 GHz, full mode, reverse, source at 290 K | every corner | <= 5.5 dB | 3.61 dB | 4.465 dB (slow_hot) | extracted layout, `signoff run` |
| nf_fwd_stretch | stretch noise figure at 10 GHz, forward | every corner | <= 4.5 dB, stretch | 3.573 dB | 4.425 dB (slow_hot) | extracted layout, `signoff run` |
| nf_rev_stretch | stretch noise figure at 10 GHz, reverse | every corner | <= 4.5 dB, stretch | 3.61 dB | 4.465 dB (slow_hot) | extracted layout, `signoff run` |
| drift_fwd | \|S21 - S21 at 2.5 V and 27 C\| at 10 GHz, full mode, forward | tt at 2.3, 2.5 and 2.7 V and at -40, 27 and 105 C | <= 1.5 dB | 0 dB | 0.4728 dB (tt temp=105 vdd=2.3) | extracted layout, `signoff run` |
| drift_rev | \|S21 - S21 at 2.5 V and 27 C\| at 10 GHz, full mode, reverse | tt at 2.3, 2.5 and 2.7 V and at -40, 27 and 105 C | <= 1.5 dB | 0 dB | 0.4766 dB (tt temp=105 vdd=2.3) | extracted layout, `signoff run` |
| low_current_fwd | supply current, low-power over full mode, forward | every corner | <= 0.55 | 0.4826 | 0.4851 (slow_cold) | extracted layout, `signoff run` |
| low_current_rev | supply current, low-power over full mode, reverse | every corner | <= 0.55 | 0.4826 | 0.4851 (slow_cold) | extracted layout, `signoff run` |
| low_gain_fwd | S21 at 10 GHz, low-power mode, forward | every corner | >= 4.5 dB | 12.68 dB | 11.07 dB (slow_hot) | extracted layout, `signoff run` |
| low_gain_rev | S21 at 10 GHz, low-power mode, reverse | every corner | >= 4.5 dB | 12.66 dB | 11.05 dB (slow_hot) | extracted layout, `signoff run` |
| power_fwd | supply power, full mode, forward, typical | tt | <= 90 mW | 47.73 mW | 47.73 mW (tt) | extracted layout, `signoff run` |
| power_rev | supply power, full mode, reverse, typical | tt | <= 90 mW | 47.73 mW | 47.73 mW (tt) | extracted layout, `signoff run` |
| mu_full_fwd | smallest mu from 0.1 to 40 GHz, full mode, forward | every corner | >= 1 | 1.128 | 1.105 (fast_hot) | extracted layout, `signoff run` |
| mu_full_rev | smallest mu from 0.1 to 40 GHz, full mode, reverse | every corner | >= 1 | 1.128 | 1.106 (fast_hot) | extracted layout, `signoff run` |
| mu_low_fwd | smallest mu from 0.1 to 40 GHz, low-power mode, forward | every corner | >= 1 | 1.128 | 1.105 (fast_hot) | extracted layout, `signoff run` |
| mu_low_rev | smallest mu from 0.1 to 40 GHz, low-power mode, reverse | every corner | >= 1 | 1.129 | 1.106 (fast_hot) | extracted layout, `signoff run` |
| startup_time | from the start of a 1 us supply ramp until the supply current stays within 2% of its final value, worse mode | every corner | <= 10 us | 1.005 us | 1.008 us (slow_cold) | extracted layout, `signoff run` |
| startup_bias | PTAT stage current at the end of a 1 us and of a 1 ms supply ramp, the smaller, both modes | every corner | >= 1 uA | 24.33 uA | 18.71 uA (slow_cold) | extracted layout, `signoff run` |
| vce_limit | largest DC collector-emitter voltage of any HBT in on and off cells, both directions and modes | every corner at 2.7 V | <= 1.5 V | 1.394 V (vdd=2.7) | 1.398 V (slow_cold vdd=2.7) | extracted layout, `signoff run` |
| vce_mismatch | collector-emitter limit under mismatch | 10 mismatch samples of tt at 2.7 V | <= 1.5 V |  | 1.395 V (tt vdd=2.7 sample 8) | extracted layout, `signoff run` |
| gain_mismatch | S21 at 10 GHz, full mode, worse direction, under mismatch | 10 mismatch samples of tt | >= 10 dB |  | 15.44 dB (tt sample 2) | extracted layout, `signoff run` |
| low_current_mismatch | low-power current ratio, worse direction, under mismatch | 10 mismatch samples of tt | <= 0.55 |  | 0.4886 (tt sample 9) | extracted layout, `signoff run` |
| model_agreement | \|S21 model - S21 transistors\| at 10 GHz, full mode, worse direction | every corner | <= 1 dB | 0.4526 dB | 0.4957 dB (slow_cold) | model, `signoff run`, cells measured on the extracted layout |
| op1db_stretch | output 1 dB compression point at 10 GHz from the model, worse direction | every corner | >= 0 dBm, stretch | 6.421 dBm | 4.756 dBm (slow_cold) | model, `signoff run`, cells measured on the extracted layout |

The project's own rows, from the same run:

| row | parameter | condition | limit | typical (tt) | worst (where) | source |
|---|---|---|---|---|---|---|
| helper_phase_margin | phase margin of the beta-helper loop, broken at the base of xqh, worse of full and low-power mode, schematic | every corner | >= 45 deg | 68.37 deg | 64.27 deg (fast_hot) | schematic, `signoff run` (bench loop) |
| ptat_loop_gain | largest gain of the PTAT loop, broken at the gate of xmpa, wherever its phase is 180 deg (DC included), both modes, schematic | every corner | <= -6 dB | -9.566 dB | -9.501 dB (slow_hot) | schematic, `signoff run` (bench loop) |
| iref_step_overshoot | overshoot of the supply current after a 100 to 110 uA iref step, with 0, 10 and 50 pF on the pin, in percent, so the bias follows its reference without ringing | every corner | <= 10 | 0 | 0.003246 (slow_cold) | extracted layout, `signoff run` |
| bias_vce | largest collector-emitter voltage of any bias npn13G2 over every state and edge | every corner at 2.7 V | <= 1.5 V | 1.351 V (vdd=2.7) | 1.357 V (slow_cold vdd=2.7) | extracted layout, `signoff run` |
| bias_v_vce | largest collector-emitter voltage of any mode bias npn13G2v over every state and edge, against the 2.2 V vce_max of its model card | every corner at 2.7 V | <= 2.2 V | 1.89 V (vdd=2.7) | 1.94 V (fast_hot vdd=2.7) | extracted layout, `signoff run` |
| q2_headroom | smallest on-cell cascode VCE, the lower end of the HBT model's valid range | every corner | >= 0.4 V | 0.8117 V | 0.735 V (slow_hot) | extracted layout, `signoff run` |
| q1_headroom | smallest on-cell input-device VCE, so Q1's collector-base junction stays reverse biased | every corner | >= 0.9 V | 1.147 V | 0.9923 V (slow_hot) | extracted layout, `signoff run` |
| toggle_vce | peak collector-emitter voltage of every cell HBT across both dir edges and both mode edges | every corner at 2.7 V | <= 1.5 V | 1.421 V (vdd=2.7) | 1.441 V (slow_cold vdd=2.7) | extracted layout, `signoff run` |
| ramp_vce | peak collector-emitter voltage of every cell HBT during the 1 us and 1 ms supply ramps, both modes | every corner at 2.7 V | <= 1.5 V | 1.41 V (vdd=2.7) | 1.42 V (slow_hot vdd=2.7) | extracted layout, `signoff run` |
| ramp_bias_vce | peak collector-emitter voltage of every bias npn13G2 during the 1 us and 1 ms supply ramps, both modes | every corner at 2.7 V | <= 1.5 V | 1.348 V (vdd=2.7) | 1.348 V (tt vdd=2.7) | extracted layout, `signoff run` |
| ramp_bias_v_vce | peak collector-emitter voltage of every mode bias npn13G2v during the supply ramps, against its 2.2 V vce_max | every corner at 2.7 V | <= 2.2 V | 1.731 V (vdd=2.7) | 1.804 V (fast_hot vdd=2.7) | extracted layout, `signoff run` |
| iref_headroom | vcc less the iref pin voltage, left to the user's current source | every corner | >= 1.2 V | 1.611 V | 1.328 V (slow_cold) | extracted layout, `signoff run` |
| startup_ptat_state | PTAT stage current after each ramp against the operating point, both modes, in percent | every corner | <= 5 | 0 | 2.3e-05 (slow_cold) | extracted layout, `signoff run` |
| startup_cell_state | on-set cell current after each ramp against the operating point, both modes, in percent | every corner | <= 5 | 0.000227 | 0.000473 (fast_hot) | extracted layout, `signoff run` |
| ground_current_spread | spread of the four forward cells' currents on the drawn network, in percent of their mean | every corner | <= 2 | 0.06552 | 0.1646 (slow_hot) | schematic, `signoff run` (bench ground) |
| ground_current_shift | largest change of a forward cell's current from the ideal ground to the drawn network, in percent | every corner | <= 2 | 0.3966 | 0.437 (slow_hot) | schematic, `signoff run` (bench ground) |
| ground_gain_shift | change of S21 at 10 GHz from the ideal ground to the drawn network | every corner | <= 0.1 dB | 0.07347 dB | 0.08796 dB (fast_hot) | schematic, `signoff run` (bench ground) |
| ground_flatness_shift | change of the flatness from 2 to 20 GHz from the ideal ground to the drawn network | every corner | <= 0.1 dB | 0.05582 dB | 0.06993 dB (fast_hot) | schematic, `signoff run` (bench ground) |
| returns_gain_shift | change of S21 at 10 GHz from the cell grounds on resistance alone to the same with their inductance, worse direction, schematic | every corner | <= 0.3 dB | 0.2152 dB | 0.2272 dB (fast_hot) | schematic, `signoff run` (bench returns) |
| returns_flat_shift | change of the flatness from 2 to 20 GHz, the same runs | every corner | <= 0.3 dB | 0.1813 dB | 0.2788 dB (fast_hot) | schematic, `signoff run` (bench returns) |
| returns_match | worst S11 or S22 from 2 to 20 GHz, full mode, both directions, extracted macro with the loops of its feeds and supply at its pins | every corner | <= -7 dB | -11.29 dB | -9.854 dB (fast_hot) | extracted layout, `signoff run` |
| returns_mu | lowest mu from 0.1 to 40 GHz, both modes and directions, the same runs | every corner | >= 1 | 1.13 | 1.107 (fast_hot) | extracted layout, `signoff run` |
<!-- performance end -->

## Curves

![S-parameters against frequency](sparameters.png)

S21, S11 and S22 from 0.1 to 40 GHz at the four corners, both modes and both directions, extracted layout, drawn by `make curves` from the sp_full and sp_low runs that it makes with `signoff sim` in build/curves/.

![Noise figure against frequency](noise_figure.png)

Noise figure from 2 to 20 GHz at the four corners, both directions, extracted layout, drawn by `make curves` from the noise runs that it makes with `signoff sim` in build/curves/. The specification judges the noise figure at 10 GHz. It rises toward 2 GHz, where the noise of the input line's termination adds more nearly in phase over the four cells, so check the low end of the curve if your system needs its noise figure there.

![Gain against supply and temperature](gain_supply_temperature.png)

S21 at 10 GHz in full mode at typical process, against supply at 27 C and against temperature at 2.5 V, extracted layout, drawn by `make curves` from the sp_full sweeps that it makes with `signoff sim --at` in build/curves/.

![Compression at 10 GHz](compression.png)

Output power and gain against input power at 10 GHz at the four corners, from the model, with the transistor check at tt (extracted layout) as crosses, drawn by `make compression` on the model bench run that it makes with `signoff sim` in build/model/run. The table behind it is doc/compression.csv, and doc/compression_transistors.csv holds the transistor check.

![Linearity across the band](linearity_band.png)

Output 1 dB compression point and output third-order intercept from 2 to 20 GHz at the four corners, from the model, drawn by `make two-tone` after `make compression`. The tables behind it are doc/compression_points.csv and doc/two_tone.csv, summed up with the cell parameters of each corner in doc/linearity.md.

## The Verilog-A model

model/varline_cell.va describes one gain cell for system simulation, and `make model`
compiles it with OpenVAF into build/model/varline_cell.osdi, which ngspice loads with
`pre_osdi`. The cell is a voltage-controlled current source from its input node to its
output node, compressed by tanh, behind a first-order lag, with a conductance and a
capacitance on each side.

| parameter | meaning |
|---|---|
| gm | small-signal transconductance, S |
| isat | current at which the tanh saturates, A |
| tau | time constant of the lag that gives the transconductance its phase at 10 GHz, s |
| gin, cin | input conductance and capacitance, S and F |
| gout, cout | output conductance and capacitance, S and F |

The model amplifier is spice/lines.spice with its coils, exactly as in the transistor
amplifier, the port couplings and terminations of spice/line_ends.spice with the wiring
capacitance that the extraction of the same run puts on their nets, and four cells of the
direction in use, each with the parameters of its own position. Its supply node is held at
AC ground, because the cells carry no bias.

The parameters come from the model bench (benches/model.py), which `signoff run` runs at
every corner on the same netlist as the transistor figures. It first simulates the whole
amplifier to get S21 at 10 GHz and the DC voltage of each line node. It then instantiates
the extracted macro, feeds each line node at that voltage
and terminates it in 25 ohm, as the line does, and takes the two-port admittance of each
cell position at 10 GHz from an 8-port S-parameter run. A cell's input and output
admittance therefore include the wiring and the off cell of the other direction at its
nodes. isat comes from a 10 GHz transient on cell 2 into the same 25 ohm terminations, with
the drive held for 8 ns so that the bias under the cell settles, and matches the tanh to the
compression there. The bench fails if any simulation fails or if gm, tau, a capacitance or
the input conductance comes out negative. The parameters of each corner are in
doc/linearity.md.

## Limits of the model

Row model_agreement holds the model's S21 at 10 GHz to the extracted transistors at every
corner, in both directions. The admittances are constants taken at 10 GHz, so away from
10 GHz the model follows the transistors only as far as the cells behave as fixed
capacitances and conductances, and that has not been checked. Use the Touchstone files of
`make touchstone`, which come from the extracted layout, for small-signal work across the
band.

The tanh is fitted to one cell near its 1 dB compression, driven into 25 ohm as a line node
loads it. In the amplifier the currents of the four cells add on line B, so the collector
swing at the last cells is larger than in the cell bench, and the cascodes and the collector
line limit earlier than one cell does. The transistor check in doc/linearity.md therefore
reaches 1 dB compression at a lower output power than the model at tt. Read the model's
compression points and intercepts as optimistic by that difference, and compare the model
curves with the transistor crosses in the compression plot before you rely on them.

The model has no collector-emitter limit. The RF swing on line B adds to the DC
collector-emitter voltage of the on cells' Q2 and of the off cells, and row vce_limit
allows only 1.5 V. The transistor check in doc/linearity.md gives the output power at
which the peak reaches 1.5 V at tt and 2.5 V. Above that power, or at 2.7 V where the DC
headroom is smaller, the model still computes an output, but the macro is outside its
ratings.

The model covers full mode only, with the cell parameters of each corner. Low-power mode,
the bias transients of dir and mode edges, start-up and noise are not modelled.

## Placing the macro

varline_macro is a rectangular hard macro with a prBoundary outline. Its LEF,
build/layout/varline_macro.lef, written by `make layout`, gives its size, every pin, the
ground landings and both port groups among them, and obstructions over every block and every
other drawn metal; the coil sites are left open on TopMetal1 and TopMetal2 for your inductors,
and the landings on TopMetal2 for your ground.

Meet each of the five ground landings with your chip's ground: a bump, or your TopMetal2
ground grid, on each landing over the core. The landings are the TopMetal2 stripes where they
cross the core at its pair boundaries, 12 um wide and 119 um long, clear of every line node;
each cell's ground reaches its landing on a 25 um TopMetal2 strap. The returns bench takes
the chip's ground at the middle of each landing, where each cell's ground inductance is 8.8 to
10.4 pH (doc/ground.rst, estimated by `make layout` from the drawn layout), and S21 moves by
0.23 dB or less against the same cells on resistance alone (row returns_gain_shift, schematic
copies of the cells in `signoff run`). Any inductance between a landing and your ground
adds to every cell's; keep it under 5 pH, because 15 pH in each cell moves S21 by about
0.3 dB.

Tie your chip's ground plane also to every other gnd pin. Connect each RF port as a
ground-signal-ground group: the signal pin between its two gnd pins, each ground 7 um from
the signal, so that a coplanar line of your chip continues the macro's feed. Feed vcc at its
pin on the left edge, beside the ground bus's pin, where the decoupling sits. The ground
figures of doc/ground.rst assume that plane: with the stripes' ends held at 0 V the
reference's ground and every on cell's ballast bus lie within 0.38 mV of each other, and the
base rails drop under 1 mV to the far cell.

Each coil site is a clear box, marked no-fill on every layer, that an octagonal spiral of its
value fills. Place a spiral inductor of the kit at each site, its two terminals on the site's
two TopMetal2 pins. The sites were sized from the current-sheet expression of "Simple Accurate
Expressions for Planar Spiral Inductances" (Mohan, Hershenson, Boyd and Lee, 1999) for an
octagon, as layout/varline_macro.py computes and prints them in `make layout`:

| coils | inductance | turn width | spacing | turns | inner diameter | outer diameter | site |
|---|---|---|---|---|---|---|---|
| the eight line sections from each port (xla0 to xla3, xlb1 to xlb4) | 400 pH | 5 um | 2.1 um | 2 | 48.7 um | 72.9 um | 92.9 um square |
| the two sections into the terminations (xla4, xlb0) | 450 pH | 5 um | 2.1 um | 2 | 54.0 um | 78.2 um | 98.2 um square |
| the two chokes | 6 nH | 4 um | 2.1 um | 7 | 61.7 um | 142.9 um | 162.9 um square |

The simulations model each coil as a lumped inductor with a Q of 15 at 10 GHz, attached at
these pins with the extracted wiring to them. Your inductor's own capacitance and loss and its
coupling to its neighbours are not in any figure here.

The fill that your chip adds is kept off the coil sites and the line pads on every layer, off
the metals of the HBT rows, and off the plates of every MIM and the metals next to them. The
rest of the macro may be filled. `make density` runs the kit's density deck on the macro in an
800 um frame filled by the kit's filler, and `make antenna` runs the kit's antenna deck on the
macro; both report no violation in the run of the performance tables. The macro holds
132,328 um2 of MIM (its MIM layer, read from the drawn GDS), three quarters of the 174,800 um2
that the kit recommends for a whole chip
(rule MIM.gR), so budget the rest of your chip's MIM against it.

## Layout

The core lies across the middle of the macro, with the mode bias at its left end and the four
pairs of gain cells to its right, each pair a forward cell and a reverse cell turned through
180 degrees. Line A's coil sites sit under the core and line B's over it, each right or left
of a ground stripe, with the line nodes run on TopMetal1 in a channel between the core and
the sites. Port 1's coupling is under the mode bias and port 2's beyond the core's right end
over it, each beside its line's first site; the terminations sit beyond the last sites, with
choke B over the mode bias beside line B's termination and choke A at the lower right beside
line A's. rf1 leaves its coupling to the left edge and rf2 rises from its coupling to the top
edge, each between two grounds. The supply decoupling, the control block and the cascode bias
form a row along the bottom, the decoupling next to the vcc pin, under a TopMetal1 supply bus
and the TopMetal2 ground bus, and their bias nets run up a column left of the core to its
ports. Each choke's supply end has its own bypass beside its site, choke A's at the bottom
edge and choke B's at the top edge.
`signoff run signoff/varline_macro.toml` holds the macro to zero DRC errors, an LVS match and a
LEF that agrees with the layout; signoff's DRC leaves out the antenna rules and the density
rules, which the two make targets above run, and does not see two wide lines side by side under
the rules of the space beside a wide line (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), which
`make spacing` checks on the macro.

<!-- layout begin -->
varline_macro measures 1436.18 by 651.1 um. The size and the port labels below were read by
`make datasheet` from build/layout/varline_macro.gds, whose outline and labels match the
layout that `signoff run` extracted (build/signoff/varline/cells/varline_macro/flat.gds).
Each position is that of the port's label, from the lower-left corner of the cell. A port
with several pins has a row for each.

| port | layer | x (um) | y (um) |
|---|---|---|---|
| rf1 | TopMetal2 | 1 | 268.45 |
| rf2 | TopMetal2 | 1226.79 | 650.1 |
| vcc | TopMetal2 | 1 | 188 |
| vcc | TopMetal2 | 1272.28 | 208.3 |
| vcc | TopMetal2 | 104.72 | 487.2 |
| gnd | TopMetal2 | 1203.67 | 1 |
| gnd | TopMetal2 | 1 | 221 |
| gnd | TopMetal2 | 1 | 248.725 |
| gnd | TopMetal2 | 1 | 290.45 |
| gnd | TopMetal2 | 436.45 | 412.7 |
| gnd | TopMetal2 | 600.45 | 412.7 |
| gnd | TopMetal2 | 764.45 | 412.7 |
| gnd | TopMetal2 | 928.45 | 412.7 |
| gnd | TopMetal2 | 1092.45 | 412.7 |
| gnd | TopMetal2 | 1 | 475.775 |
| gnd | TopMetal2 | 44.86 | 650.1 |
| gnd | TopMetal2 | 270.82 | 650.1 |
| gnd | TopMetal2 | 436.45 | 650.1 |
| gnd | TopMetal2 | 600.45 | 650.1 |
| gnd | TopMetal2 | 764.45 | 650.1 |
| gnd | TopMetal2 | 928.45 | 650.1 |
| gnd | TopMetal2 | 1092.45 | 650.1 |
| gnd | TopMetal2 | 1204.79 | 650.1 |
| gnd | TopMetal2 | 1248.79 | 650.1 |
| iref | Metal4 | 1 | 195 |
| dir | Metal4 | 1 | 216 |
| mode | Metal4 | 1 | 219 |
| pa | TopMetal2 | 456.95 | 338.2 |
| a1 | TopMetal2 | 524.85 | 338.2 |
| a1 | TopMetal2 | 620.95 | 338.2 |
| a2 | TopMetal2 | 688.85 | 338.2 |
| a2 | TopMetal2 | 784.95 | 338.2 |
| a3 | TopMetal2 | 852.85 | 338.2 |
| a3 | TopMetal2 | 948.95 | 338.2 |
| a4 | TopMetal2 | 1016.85 | 338.2 |
| a4 | TopMetal2 | 1112.95 | 338.2 |
| ta | TopMetal2 | 1186.15 | 338.2 |
| ta | TopMetal2 | 1272.28 | 347.2 |
| tb | TopMetal2 | 243.62 | 487.2 |
| tb | TopMetal2 | 342.75 | 487.2 |
| b1 | TopMetal2 | 415.95 | 487.2 |
| b1 | TopMetal2 | 512.05 | 487.2 |
| b2 | TopMetal2 | 579.95 | 487.2 |
| b2 | TopMetal2 | 676.05 | 487.2 |
| b3 | TopMetal2 | 743.95 | 487.2 |
| b3 | TopMetal2 | 840.05 | 487.2 |
| b4 | TopMetal2 | 907.95 | 487.2 |
| b4 | TopMetal2 | 1004.05 | 487.2 |
| pb | TopMetal2 | 1071.95 | 487.2 |
<!-- layout end -->

![varline_macro layout](layout.png)

Drawn layout of varline_macro, the GDS that `signoff run` extracts, rendered by
`python3 layout/varline_macro.py build/layout/varline_macro.gds --png doc/layout.png`
(`make layout` writes the GDS and the LEF alone). The dotted squares are the coil sites.
