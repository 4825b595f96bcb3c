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
