# Attempt 1 at the bus-line rows: trid_x1's RE alone

trid_x1's emitter resistor RE swept with its pair at Nx = 1, in ngspice on
signoff's bus and bus_lib decks at six corners, with RE's rppd length
edited in signoff's extraction of the layout of 2026-12-20 (RE = 667 Ohm),
2026-12-21. A scratch copy of the bus_lib deck gave driver 2 the
complement of driver 1's data, so that the disabled driver opposes the
enabled one at every window ("opposing").

Worst corner of each figure. Bus lines: the smaller of data 1 and data 0
with one driver on, at ss_bcs_hot; handover: the largest base-collector
forward bias from the handover to 1.9 ns after it, at ff_cold or
ff_wcs_cold.

| RE | bus lines, tt-level inputs | bus lines, library inputs, equal data | bus lines, library inputs, opposing | handover, tt-level inputs | handover, library inputs |
|---|---|---|---|---|---|
| none | 0.1811 V | 0.1933 V | 0.1775 V | 0.5662 V | 0.3826 V |
| 250 Ohm | 0.1592 V | 0.1776 V | | 0.4248 V | 0.3621 V |
| 333 Ohm | 0.1503 V | 0.1700 V | 0.1558 V | 0.3859 V | 0.3531 V |
| 375 Ohm | 0.1455 V | | 0.1517 V | 0.3716 V | |
| 417 Ohm | 0.1412 V | 0.1615 V | | 0.3674 V | 0.3429 V |
| 500 Ohm | 0.1325 V | 0.1530 V | 0.1396 V | 0.3581 V | 0.3325 V |
| 667 Ohm | 0.1173 V | 0.1373 V | 0.1244 V | 0.3393 V | 0.3176 V |

The bus lines reach 0.17 V with every kind of input only with RE shorted,
where the handover with tt-level inputs reaches 0.566 V, over 0.40 V. The
handover holds from about 333 Ohm up, where the bus lines with an
opposing disabled driver reach 0.156 V at most.
