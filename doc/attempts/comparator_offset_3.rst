Comparator offset, attempt 3
============================

Run on 2026-12-22 with ``signoff sim`` on a development copy of the cells, offset bench at ss_1v62_m40C with 10 samples and the preamplifier bench at the four CI corners (schematic).

The lvt pair was made 17/1.5, four times the gate area, outside the input-charge budget. The ten samples reach 6.75 mV with a sigma of 3.1 mV, still above the 5 mV row, while the input charge grows to 28 to 93 fF against the 25 fF row (gain 5.0 to 6.0, f3dB 23.7 to 32.1 MHz). Since the offset falls only with the square root of the area and the charge grows with it, no pair size meets both rows. Offset storage on the preamplifier's output, or an over-range of the array of about 1.7 %, is needed instead.
