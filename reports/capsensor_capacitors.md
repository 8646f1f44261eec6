# capsensor_capacitors

The capacitor pair of the capacitance-to-time sensor holds C1 (the DUT, eight units) from SENSE to RAMP and C2 (seven units and a trim) from SENSE to VSS, all of cap_mim_m3_1, together with the reset switch from SENSE to VSS and a p-tap guard ring on VSS. `lakesizer capacitors` writes the netlist (`cells/capsensor_capacitors.spice`) and the Magic Tcl layout (`layout/capsensor_capacitors.tcl`); the units, the trim and the switch come from Magic's sky130 device generators.

| pin | direction | function |
|---|---|---|
| SENSE | inout | top plates of C1, C2 and the trim, drain of the reset switch |
| RAMP | input | bottom plates of C1 |
| RST | input | gate of the reset switch, asserted high |
| VSS | supply | bottom plates of C2 and the trim, the dummies, the switch source and the guard ring |

## Array

One unit of 62.5 fF (a 5.44 um square) divides both capacitors. The 3 by 5 array takes C2 on its centre row and centre column and C1 on the eight other places, so both are point symmetric and their centroids coincide. A ring of 20 dummy units surrounds it, with both plates on VSS.

| row | column 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| 3 | C1 | C1 | C2 | C1 | C1 |
| 2 | C2 | C2 | C2 | C2 | C2 |
| 1 | C1 | C1 | C2 | C1 | C1 |

Top plates go to SENSE and bottom plates to RAMP (C1) and VSS (C2), so the larger bottom-plate parasitic lands on driven nodes. Every active top plate reaches a metal5 strap over its row through via4, and the straps meet on a spine over the centre column that runs down to the trim and the switch. The C1 bottom plates reach two metal4 tracks in the channels outside the first and last rows, which meet in the channel before the last dummy column. The C2 and dummy bottom plates are joined by metal3 bridges into one piece, tied to the ring's metal1 through via2 and via1 at the lower left.

The trim sits under the spine below the C2 column, with its bottom plate bridged in metal3 to the dummy above it. The switch sits under the trim, with its drain on a via stack to the spine and its source on the ring.

## Trim

`make equations` sizes the trim from the SENSE charge of `make sense` at 18 points and from what extraction adds to the pair. The capacitors bench on the extracted cell (tt 1.0 V) gives:

| figure | extracted | kit's formula | note |
|---|---|---|---|
| one unit of the model | 62.50 fF | 2 fF/um2 x (5.44 + 0.15)2 um2 = 62.50 fF | the bench's own instance, row capacitor_unit |
| C1 | 533.46 fF | 8 x 62.50 = 500.0 fF | row capacitor_c1 |
| C1 beyond its eight units | 33.49 fF | | coupling between the plates' wiring, 4.186 fF a unit |
| RAMP to VSS beside C1 | 24.21 fF | plates alone 341 um2 x 12.37 aF/um2 + 210 um x 40.99 aF/um = 12.8 fF | bottom-plate parasitic with the RAMP tracks, row capacitor_ramp_parasitic |
| SENSE beyond C1 and seven units | 99.17 fF with a 5.14 um trim | | trim 55.97 fF, fringe of C2 29.30 fF, wiring 13.90 fF |

The extra C1 is what Magic's extraction finds between each unit's metal4 top plate and its metal3 bottom plate beside the kit's own model, 4.186 fF for every unit. It lands on C1 for the C1 units and on SENSE to VSS for the C2 units. It makes C1 533.5 fF rather than 500 fF, which shortens the 5 fF step by about 12 % with the drawn C2 alone, so `lakesizer equations` takes it as a fringe a unit (`-fringe`) and the rest of SENSE's parasitic as wiring (`-wiring`). With both (4.186 fF and 13.9 fF, Makefile FRINGE and WIRING) the trim comes out at 56.2 fF, a 5.15 um square, which puts both binding combinations 12.48 ns inside the window of pulse_step_5ff (ss_1v0_m40c_low, the highest charge with cap-low, and ss_1v2_85c_high, the lowest with cap-high). The two figures were found by two passes of extraction: 9.9 fF of wiring before the trim was drawn, and 13.9 fF with it, where the trim brings its own fringe. `make check-capacitors` holds the extracted fringe within 0.1 fF a unit and the wiring within 1 fF of these figures on every sign-off run.

Predicted 5 fF step at the sign-off corners, from the schematic charges and the extracted fringe and wiring (`build/capsensor/trim.tsv`):

| corner | charge (fF) | C1 (fF) | effective C2 (fF) | step (ns) | margin (ns) |
|---|---|---|---|---|---|
| tt_1v0 | 26.63 | 533.5 | 563.5 | 245.2 | 45.20 |
| tt_1v2 | 25.91 | 533.5 | 562.8 | 244.9 | 44.89 |
| ss_1v0 | 26.87 | 533.5 | 563.8 | 245.3 | 45.31 |
| ss_1v2 | 25.90 | 533.5 | 562.8 | 244.9 | 44.89 |
| ff_1v0 | 26.70 | 533.5 | 563.6 | 245.2 | 45.23 |
| ff_1v2 | 26.09 | 533.5 | 563.0 | 245.0 | 44.97 |
| ss_1v0_m40c_low (cap-low) | 31.76 | 463.5 | 499.5 | 287.5 | 12.48 |
| ss_1v2_m40c (cap-high) | 29.05 | 610.1 | 641.7 | 213.8 | 13.75 |
| ss_1v2_85c_high (cap-high) | 25.24 | 610.1 | 637.9 | 212.5 | 12.48 |
| ff_1v0_85c (cap-low) | 26.21 | 463.5 | 493.9 | 284.3 | 15.68 |

The comparator's extracted charge moves these by a few nanoseconds (see `make check-trim`), and the sensor top brings its own wiring, so the trim is sized again from the extracted top cell.

## Reset switch

The switch is one nfet_01v8_lvt, sized on the ss table at 27 C from ID/W at VGS = 1.0 V and VDS = 50 mV so that its on-resistance times C1, C2 and the trim at cap-high is 50 ns or less. The least width already does it.

| figure | value | run |
|---|---|---|
| W / L | 0.42 / 0.5 um | `lakesizer capacitors` |
| on-resistance at ss 1.0 V | 10.7 kohm (table) | `lakesizer capacitors` |
| time constant with 1145 fF at cap-high | 12.2 ns, limit 50 ns | `lakesizer capacitors` |
| SENSE during the fall, lowest | -8.9 to -17.8 mV over the ten corners, -17.6 mV at ss 1.0 V | reset bench |
| hand figure of that dip at ss 1.0 V | 10.7 kohm x 533 fF x 2.5 V/us = 14.3 mV | |
| SENSE at the moment RST falls | within 2e-9 mV of VSS at all ten corners | row reset_release |
| step at release (charge injection) | -0.47 to -0.61 mV | reset bench |
| off leakage at ff 85 C, drain at VTEST | 9.95 pA from the ff 85 C table at 0.3 V; 12.6 pA at ff 1.0 V 85 C from ngspice | `lakesizer capacitors`, reset bench |

The reset bench drove RAMP from a source that falls at 2.5 V/us from the moment RST rises, as the buffer's slew does, and released SENSE after 1 us; the figures above are from that bench in the run of commit 233f629. Since the buffer landed, the bench drives RAMP through the extracted buffer (see `reports/capsensor_buffer.md`). SENSE settles well inside 0.1 mV of VSS at every corner, the cap-high crossing ss 1.2 V -40 C included, because the switch's time constant is a quarter of the rule's. The charge that the switch injects as RST falls leaves SENSE about half a millivolt below VSS. That moves both pulses of a sample alike and so cancels in the step to first order. The leakage moves SENSE by about 1.3 mV over a 100 us ramp at ff 85 C, again alike in both pulses.

## Layout checks

`make check-layout` runs two checks of our own on the GDS (`lakesizer/layout_check.py`, KLayout Python):

- centroid: the centroids of the C1 and C2 units coincide within one grid step, and every active unit has a unit on each of its four sides;
- guard ring: the outermost tap shape is closed, lies on VSS and encloses every device shape.

Both pass on the cell. `tests/layout_check.test` runs them on synthetic layouts with a swapped unit, a missing dummy, a centroid moved by two grid steps (either class) or by less than one, a ring with a gap of one contact pitch, a ring on VDD, a device outside the ring, and missing or garbled GDS, which all fail except the sub-step move.

## Sign-off

Figures of the sign-off run of `.ci/run` on a clean clone of commit 233f629, extracted netlist:

| row | figure | limit | corners |
|---|---|---|---|
| capacitor_unit | 62.50 fF | 61.25 to 63.75 fF | tt_1v0 |
| capacitor_c1 | 533.46 fF | 500 to 550 fF | tt_1v0 |
| capacitor_c1_coupling | 33.49 fF | 0 to 50 fF | tt_1v0 |
| capacitor_ramp_parasitic | 24.21 fF | 12 to 40 fF | tt_1v0 |
| capacitor_sense_parasitic | 99.39 fF | 0 to 130 fF | tt_1v0 |
| reset_release | within 2e-9 mV | -0.1 to 0.1 mV | the six binding corners and the four crossings |

DRC and LVS are clean (C1, C2, the trim and the switch; the dummies have both plates on VSS and drop out of the comparison), and `make check-capacitors` gives a fringe of 4.186 fF a unit and 13.90 fF of wiring against the 4.186 and 13.9 fF that sized the trim.

With the comparator's extracted charge (about 9 fF above the schematic one at every corner), `make check-trim` would size the trim at 46.7 fF instead of 56.2 fF. With the drawn trim the ceiling combination then sits about 7 ns and the floor about 15 ns inside the window. The sensor top sizes the trim again from its own extracted SENSE charge and wiring.

The C2-halved fault (`tests/faults/c2_halved.patch`, made by `tests/faults/make_c2_halved.tcl`) draws the seven C2 units at half their area in the layout script only and fails LVS. With 3.85 um units the drawn C2 falls from 437.5 to 7 x 2 x (3.85 + 0.15)2 = 224 fF, and with their smaller fringe (7 x 2.96 fF), the trim, the wiring and the comparator's charge the effective C2 at tt 1.0 V drops from 563.5 fF to about 341 fF. Equation 4.6 with C1 = 533.5 fF then gives a step of about 150 ns, outside the 200 ns floor. Its entry against pulse_step_5ff comes with the pulse bench.

Area: 3311 um2 with the ring, against 1,800 um2 budgeted for the array and its dummies; the trim and the switch below the array and the 2 um ring margin take the rest.
