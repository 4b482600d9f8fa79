# Attempt 2 at the bus-line rows: a capacitor on trid_x1's tail node

An ideal capacitor from trid_x1's tail node T to VEE, meant to delay the
enabled pair's turn-on behind the other driver's turn-off, so that RE
could be smaller. Same runs as attempt 1 (ngspice on signoff's bus and
bus_lib decks, RE's length edited in signoff's extraction, 2026-12-21),
pair at Nx = 1. Worst corner of each figure, as in attempt 1; the bus_lib
deck as committed then (both drivers on one data pattern).

| RE | capacitor | bus lines, tt-level inputs | bus lines, library inputs | handover, tt-level inputs | handover, library inputs |
|---|---|---|---|---|---|
| none | 100 fF | 0.1811 V | 0.1933 V | 0.4599 V | 0.4452 V |
| 167 Ohm | 100 fF | 0.1676 V | 0.1842 V | 0.4478 V | 0.4242 V |
| 250 Ohm | 100 fF | 0.1592 V | 0.1776 V | 0.4389 V | 0.4094 V |
| 333 Ohm | 50 fF | 0.1503 V | 0.1700 V | 0.4246 V | 0.3896 V |

The capacitor leaves the bus lines where RE alone puts them. With RE
shorted it takes the handover from 0.566 V to 0.460 V; with RE at 250 or
333 Ohm it raises it (0.425 V to 0.439 V, 0.386 V to 0.425 V). No
combination holds the handover under 0.40 V with inputs at the tt levels.
