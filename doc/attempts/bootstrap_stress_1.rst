Bootstrap overstress, attempt 1
===============================

Run on 2026-12-22 with the bootstrap bench on the 9.5 pF array (schematic), the first cut's switch.

The largest voltage across two terminals of any device reads 15 to 29 mV above the corner's supply over the four CI corners and the four crossings. The kicks come from the 100 ps track edge through the switch's logic-level nodes, each lasting under 1 ns.
