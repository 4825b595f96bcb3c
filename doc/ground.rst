Ground and bias rails of the drawn core
=======================================

The core's cells return their current on TopMetal2. Each cell's ballast bus is stacked from
Metal1 up to a TopMetal2 strap over its ballasts, and the strap meets a TopMetal2 stripe at the
cell's outer edge. The five stripes sit at the pair boundaries, clear of every line node, and
run across the core from edge to edge; each stripe is a gnd pin on both edges. The reference
emitter's ballast takes its ground from the first stripe, through its own stack and a TopMetal2
strap under the mode bias that carries nothing else, so the reference sees the cells' ground.
The band's Metal4 and Metal5 ground rail still joins every cell, and the rest of the mode bias
returns through it.

``make layout`` builds this network from the rectangles that layout/varline_core.py draws, with
the kit's typical sheet and via resistances, and writes it to build/layout/core_ground.spice. It
prints the drops below; the figures here are from that run on the committed layout.

.. list-table::
   :header-rows: 1

   * - drop
     - set on
     - value
     - limit
   * - reference's ground to the farthest on cell's ballast bus
     - forward
     - 0.459 mV
     - under 1 mV
   * - reference's ground to the farthest on cell's ballast bus
     - reverse
     - 0.433 mV
     - under 1 mV
   * - vbf, mode bias pin to the far forward cell's base feed
     - forward
     - 0.700 mV
     - under 1 mV
   * - vbr, mode bias pin to the far reverse cell's base feed
     - reverse
     - 0.914 mV
     - under 1 mV

The reference's ground sits 0.45 mV above the pins and the worst ballast bus 0.91 mV. The
figures assume:

- the chip's ground plane tied to every gnd pin, so the ten stripe ends are at 0 V (in the
  macro the stripes run on to its top edge and to the ground bus over the bias row, which the
  chip's plane must meet);
- 6.0 mA in each on cell, shared by its eight emitters, which is the most that the core bench
  reads at 105 C with margin, 0.6 mA in the reference emitter and 0.5 mA in the rest of the
  mode bias;
- 20 uA of base current in each on cell, more than its 14 uA at the lowest beta;
- every via array as its vias in parallel, and no current through the substrate.

The ground bench simulates the core's schematic on this network, each cell's ground and base
feed and the reference's ground at their own nodes, against the same core on an ideal ground.
Its rows ground_current_spread, ground_current_shift, ground_gain_shift and
ground_flatness_shift run at every corner in ``signoff run signoff/varline.toml``; the README's
results table holds their figures.
