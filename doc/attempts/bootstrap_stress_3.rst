Bootstrap overstress, attempt 3
===============================

Run on 2026-12-22 with ``signoff sim`` on the bootstrap bench at the four CI corners and the four crossings (schematic, a development copy of the cell).

A second variant of the switch drove the discharge device from an early inverter with a high trip point, so that mid is always held by one device while the other's gate edge kicks it, added a keeper from the kick node to bottom in hold, doubled the bottom hold stack and the gate-low detector, and put 3 x 3 um and 4 x 4 um MIMs on the early and notready nodes. The largest voltage across two terminals reads 6.4 to 17.4 mV above the supply (1.9906 V at ff_1v98_m40C, 1.9879 V at ff_1v98_125C), still above it, for the same inverter overshoot as attempt 2. The variant was not kept, because it gains a few millivolts at some corners and loses them at others, and it opens up to 0.555 ns off a straight line at ss_1v62_125C against 0.476 ns.
