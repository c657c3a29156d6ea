# Drawn DDTA

## 1 Design

One MI-DDTA is drawn with its input capacitor array and its oscillator-mode pair. layout/ddta_layout.py reads subcircuit ddta from cells/ddta.spice and places each device as one of the kit's parameterised cells, one PCell at a time, so the drawing follows the schematic's sizes without a second copy of them. `make layout` writes build/layout/ddta.gds, and `make layout-picture` redraws the picture below. The GDS is never committed.

The block is 874.4 um by 301.0 um (263,232 um2, run of `signoff run signoff/ddta.toml` on 2026-12-24, folder build/signoff/ddta). The transistors sit in one row along the top, grouped by the node that their bulk sits on. Every group of bulk-driven pfets (dbp, dbn, tbp, tbn) has an n-well of its own with a substrate tie ring around it, and the nfets share the substrate with ties on both sides of each row. The cap_cmim plates hang below the row in one array for each unit size. Three units on each bulk fill a 3 by 3 core along its wrapped diagonals, with dummies on the main one, so that both bulks and the dummies share one centre and every row and column holds one unit of each. A single unit on each bulk makes a pair mirrored about the array's centre. A ring of dummy plates surrounds every core.

Device pins come down on Metal4 and plate lines come up on Metal2, so the two only meet through a Metal3 track of the routing channel between row and arrays, one track for each net. The plate lines run in the gaps between plate columns, where the unused slots carry grounded lines, and the script stops with an error if a bulk line runs beside rst or lim. Every port is labelled on Metal3 in the top cell, and so is every bulk node.

The picture shows the layout as drawn by `make layout-picture`.

![Drawn DDTA](ddta_layout.png)

## 2 Sign-off

signoff/ddta.toml includes the DDTA limits and signs off the ddta alone with kind analog. The table below holds the figures of its run on 2026-12-24 (`signoff run signoff/ddta.toml`, folder build/signoff/ddta, SIGNOFF PASS), with the cells of this release.

| Item | Result |
|---|---|
| DRC, kit deck | clean |
| LVS | 79 devices and 18 ports match the schematic |
| Planted layout fault | caught by the own LU.b check |
| Drawn area | 263,232 um2 |
| Extracted wiring capacitance | 2646 fF |
| dda_stability (loop bench, extracted) | 65.7 degrees at tt, the lowest of the four corners (72.2 the highest), at least 45 |

In signoff/wakeband.toml the ddta cell carries the layout key, so every bench of the filter simulates the extracted DDTA. The schematic's estimated wire loads inside the DDTA were removed at the same time.

## 3 Own rule check

layout/layout_rules.py measures two of the kit's rules on the drawn block with the klayout Python module, and `make layout-check` runs it as part of `make test`. LU.b requires every part of an N+ area outside an n-well to lie within 20 um of a substrate tie. The wide-metal rules require 0.22 um beside a Metal1 line wider than 0.3 um, 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um, each over a run above 1 um, 0.6 um where width and run both pass 10 um, and 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um. The script exits with 1 on a violation and with 2 when it can't run.

The run of `make layout-check` on 2026-12-24 with the same cells passed every rule. 28 N+ areas outside n-wells lie within reach of the 42 substrate ties, and the only wide lines are the Metal5 plate connections of the MIM array (69 wide areas, none nearer than 0.24 um over a run above 1 um, and 46 areas none nearer than 0.6 um over a run above 10 um).

The planted fault tests/faults/layout_ties_on_top.patch draws the nfet substrate ties along the top edge of the row only. The kit's DRC deck passes that layout, and LU.b fails on it (7 N+ areas beyond 20 um of a tie in the run above). tests/layout_rules.test runs the script on small cases in tests/cases/layout/ as well.

## 4 Left schematic

C1, C2, the DAC, the mode network, the comparator and the bias remain schematic. Their benches carry junction areas and estimated wire loads.
