# CI time

.ci/run sets up the machine and runs `make check CELLS=core`: the unit
tests, the CLI tests, the project's own checks (crosscheck, headroom,
probe, ring, synth-drc, synth-lvs, char-crosscheck), the routed block and
one full `signoff run signoff/bexlay.toml`. The budget is 60 minutes on
2 cores and never over 120 (architecture section 9).

## Landings

Each run on a clean clone of main with an empty HOME, `taskset -c 0,1`:

| landing | commit | .ci/run | signoff verdict |
|---|---|---|---|
| the routed block | 122e8c6 | 2494 s | OPEN |
| the routed block, last commit | 21706de | 2835 s | OPEN |
| select levels that track the data levels (strip_lib, bus_lib, selbuf's load limit) | a46848c | 3354 s | OPEN: liberty, arcs, spec, each under its pending rows |
| trid_x1's bus lines (pair at Nx = 2, RE 420 Ohm; bus_lib's disabled driver opposing) | b49209b | 3223 s | OPEN: logic, liberty, arcs, spec, each under its pending rows |
| trid_x1's three-state pins in the documents; bus_lib's handover current window | 2e5154d | 2787 s | OPEN: logic, liberty, arcs, spec, each under its pending rows |
| docs/ci.md alone, the same code as 2e5154d | bc4cb64 | 3753 s, over the 60 minutes | OPEN: logic, liberty, arcs, spec, each under its pending rows |

## Where signoff's time goes

signoff runs its checks side by side, so their seconds add up to more than
the run. From build/signoff/bexlay/report.json of the CI run at b49209b,
on 2 cores:

| check | seconds |
|---|---|
| spec (quiet, headroom, tail, strip, strip_lib, bus, bus_lib at six corners) | 2045 |
| logic | 1656 |
| arcs | 1538 |
| routed | 524 |
| drc | 467 |
| faults (six planted faults) | 361 |
| abutment | 59 |
| lvs, pex, lef, original, rebuilt, liberty | 5 or less each |

The abutment check took 517 s at a46848c and 59 s at b49209b, where its
report holds one item; why it shortened was not looked into.

The runs at b49209b, 2e5154d and bc4cb64 differ by up to 966 s, though
the last two ran the same code: drc took 467 s, 41 s and 63 s, routed
524 s, 66 s and 94 s, abutment 59 s, 79 s and 520 s, logic 1656 s,
1227 s and 1936 s, arcs 1538 s, 1156 s and 1812 s, spec 2045 s, 1646 s
and 2454 s. The cause was not looked into. The largest, 3753 s, is over
the budget of 60 minutes and is the one to plan with.

The benches that the select-levels landing added cost, on this machine's
8 cores with the six corners side by side (`signoff sim`, 2026-12-20;
docs/strip.md): strip_lib 425 s and bus_lib 612 s of ngspice over the six
corners, against 80 s for strip and 243 s for bus. On 2 cores they add
about 520 s, which is most of the step from 2835 s to 3354 s. The quiet
bench remains the largest single cost (6 to 7 minutes a corner).

## Projection

3753 s (bc4cb64), the largest of three runs of the same library, is
153 s over the budget with the six core cells. Every further logic cell
adds its quiet, logic, arcs and bench runs, about 690 s on 2 cores for the quiet rows alone in their present form, so no
cell can land before CI's cost is cut. The per-cell minutes and the
projection for wave 2 and release 2 are not made yet
(signoff/pending, plan:ci:projection).
