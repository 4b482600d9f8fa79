# Attempt 3 at the bus-line rows: trid_x1's pair two to four emitters wide, and the chosen layout

trid_x1's pair Q1, Q2 at Nx = 2, 3 and 4 beside its clamp Q3 at Nx = 1,
each with RE swept. At equal VBE a wider pair leaves the enabled clamp a
smaller share of the tail, while a disabled pair leaks more of its tail
into the bus. Same runs as attempt 1 (ngspice on signoff's bus and
bus_lib decks, the pair's Nx and RE's length edited in signoff's
extraction, 2026-12-21), "opposing" as there. Worst corner of each
figure, as in attempt 1.

| pair | RE | bus lines, tt-level inputs | bus lines, library inputs, equal data | bus lines, library inputs, opposing | handover, tt-level inputs | handover, library inputs |
|---|---|---|---|---|---|---|
| Nx = 2 | 250 Ohm | 0.1718 V | 0.1941 V | | 0.4462 V | 0.3575 V |
| Nx = 2 | 333 Ohm | 0.1647 V | 0.1886 V | | 0.4102 V | 0.3496 V |
| Nx = 2 | 375 Ohm | 0.1606 V | | 0.1590 V | 0.3929 V | |
| Nx = 2 | 417 Ohm | 0.1566 V | 0.1815 V | 0.1560 V | 0.3780 V | 0.3410 V |
| Nx = 2 | 460 Ohm | 0.1522 V | | 0.1525 V | 0.3636 V | |
| Nx = 2 | 500 Ohm | 0.1481 V | 0.1738 V | 0.1491 V | 0.3581 V | 0.3324 V |
| Nx = 3 | 417 Ohm | 0.1630 V | 0.1923 V | | 0.3871 V | 0.3371 V |
| Nx = 3 | 500 Ohm | 0.1552 V | 0.1852 V | 0.1515 V | 0.3619 V | 0.3299 V |
| Nx = 3 | 583 Ohm | 0.1475 V | 0.1777 V | | 0.3479 V | 0.3234 V |
| Nx = 4 | 583 Ohm | 0.1519 V | 0.1860 V | | 0.3501 V | 0.3222 V |

A layout was drawn at Nx = 3 and RE = 500 Ohm first (`signoff sim
signoff/bexlay.toml bus bus_lib`, 2026-12-21, the bus_lib deck with one
data pattern for both drivers): bus lines 0.1555 V with tt-level inputs
and 0.1855 V with library inputs, handover 0.3631 V; its idle
library-driven bus showed the disabled pairs' leakage, 35 mV between the
lines at ss_bcs_hot, which led to the opposing case in the bus_lib deck.

The chosen layout, Nx = 2 and RE = 420 Ohm (rppd w = 0.5 um,
l = 0.55 um), `signoff sim signoff/bexlay.toml bus bus_lib`, 2026-12-21,
with the bus_lib deck whose disabled driver opposes the enabled one:

| row | figure | limit | worst | corner |
|---|---|---|---|---|
| bus_line1 | bus.line1_pass | at least 0.17 V | 0.1581 V | ss_bcs_hot |
| bus_line2 | bus.line2_pass | at least 0.17 V | 0.1566 V | ss_bcs_hot |
| bus_lib_line1 | bus_lib.line1_pass | at least 0.17 V | 0.1571 V | ss_bcs_hot |
| bus_lib_line2 | bus_lib.line2_pass | at least 0.17 V | 0.1549 V | ss_bcs_hot |
| bus_handover_vbc | bus.hand_vbc_max | at most 0.40 V | 0.3784 V | ff_wcs_cold |
| bus_lib_handover_vbc | bus_lib.hand_vbc_max | at most 0.40 V | 0.3451 V | ff_wcs_cold |

Over the designs that hold the handover with tt-level inputs, the bus
lines with an opposing disabled driver reach 0.159 V at most (Nx = 2,
375 Ohm, with 7 mV left under the handover's limit); Nx = 2 and 420 Ohm
keeps 22 mV there for 3 mV of the bus lines.
