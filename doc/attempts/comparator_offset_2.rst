Comparator offset, attempt 2
============================

Run on 2026-12-22 with the preamplifier bench at ss_1v62_m40C (schematic, a development copy of the cell).

The pair was changed to pfet_01v8 inside the same input-charge budget, whose matching constant would give an offset sigma of about 3.3 mV. Its threshold is higher than the lvt device's, so at ss_1v62_m40C with a 0.65 V input common mode the pair's sources rise until the tail leaves saturation: the tail margin reads -55 mV and the gain 0.40. The attempt was dropped.
