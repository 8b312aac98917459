Comparator offset, attempt 1
============================

Run on 2026-12-22 with ``signoff sim signoff/adc.toml offset --corner ss_1v62_m40C --samples 10`` (schematic).

The preamplifier pair is pfet_01v8_lvt 8.5/0.75, the largest gate that keeps the input charge inside its 25 fF row (23.4 fF at ff_1v98_125C). The ten samples read -0.85, 5.75, -1.95, -2.15, 5.65, 12.75, 7.05, -6.35, 11.35 and 3.65 mV, a sigma of 6.2 mV and a largest magnitude of 12.75 mV, against the 5 mV row. The CI run of the same day reads the same ten magnitudes.
