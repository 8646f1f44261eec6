# capsensor_comparator

The comparator of the capacitance-to-time sensor compares SENSE (INP) with VTEST (INN) at VDD/4 and drives OUT high while SENSE is above VTEST. It has a pfet_01v8_lvt input pair in its own n-well tied to the common source (TAIL), an nfet_01v8_lvt current-mirror load, an nMOS common-source second stage with a pMOS current-source load, and an output inverter. IBIAS (1 uA into the pin) feeds an nMOS diode that is mirrored to a pMOS diode, which biases the tail and the second-stage load.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.2 V |
| INP | input | SENSE, the divider node |
| INN | input | VTEST |
| IBIAS | input | 1 uA into an nMOS diode |
| OUT | output | high while INP is above INN |

## Sizes

`lakesizer size` takes the gm/ID, length, current ratio and unit count of each role from `designs/capsensor/spec.tcl`, and the unit width from ID/W of the tt table at 27 C. Widths are rounded to 10 nm. The output inverter has fixed widths.

| device | role | W per unit / L (um) | units | gm/ID (1/V) | current per device |
|---|---|---|---|---|---|
| MNB1 | bias, nMOS diode | 1 / 4 | 2 | 13.6 | 1 uA (IBIAS) |
| MNB2 | bias, nMOS mirror | 1 / 4 | 1 | 13.6 | 0.5 uA |
| MPB1 | bias, pMOS diode | 8.87 / 2 | 1 | 16 | 0.5 uA |
| MPT | tail | 8.87 / 2 | 7 | 16 | 3.5 uA |
| MP1, MP2 | input pair | 6 / 2 | 4 each | 15.25 | 1.75 uA |
| MN1, MN2 | mirror load | 5.97 / 11 | 2 each | 14.6 | 1.75 uA |
| MN3 | second stage | 1.2 / 2 | 1 | 18 | 0.5 uA |
| MP3 | second-stage load | 8.87 / 2 | 1 | 16 | 0.5 uA |
| MN4, MP4 | inverter | 1 / 0.5, 2 / 0.5 | 1 | | |

The plan asked for a mirror at low gm/ID. At VDD/4 common mode that does not work at ff 1.0 V. The pfet_01v8_lvt threshold moves about 90 mV between corners while the nfet_01v8_lvt threshold moves about 20 mV, so a mirror at gm/ID 11.6 leaves the pair with about 80 mV across it at ff 1.0 V, and the first-stage gain falls to 3. The mirror therefore sits at moderate inversion with L of 11 um. In moderate inversion the mirror's share of the offset is set by its area, not by its gm/ID, so the pair still holds more than 90 % of the variance. The cost is the large gate capacitance on MIR, which sets the delay.

The table is swept at a reference width of 10 um. The kit's models move with W below about 7 um, so the table figures of the narrower units are approximate (`lakesizer:stage:table_width` in `signoff/pending`). The currents do not depend on this, because each is set by a mirror of equal units.

## Sign-off figures

All figures below come from `signoff run signoff/capsensor.toml` as `make test` runs it in `.ci/run`, on the extracted netlist (`build/signoff/capsensor/report.json`).

| figure | result | limit | corners |
|---|---|---|---|
| offset sigma (comparator_offset_sigma) | 1.756 to 1.771 mV | 3 mV | all six, 40 samples, seeds 1 to 40 |
| delay at 10 mV overdrive (comparator_delay) | 372.6 ns | 500 ns | ss_1v0 |
| VDD current, IBIAS not counted (comparator_current, project row) | 4.53 uA | 5 uA | tt_1v2 |
| W/4 fault (comparator_pair_w4) | caught, 3.560 to 3.659 mV | | all six, 40 samples |
| DRC (KLayout deck and Magic full rules) | no violation | | |
| LVS | 12 devices and 6 ports match | | |
| area | 1875.6 um2 | budget 2,000 um2 | |
| extracted wiring capacitance | 198.8 fF | | |

The delay is the slower edge (the rising one) for INP stepping from VDD/4 on the far side of VTEST to 10 mV past it, which is how SENSE approaches VTEST in the sensor. It is 280.5 ns on the schematic (`signoff sim signoff/capsensor.toml overdrive --schematic --corner ss_1v0`). The rise comes from the drain junctions that the layout adds to MIR and X (the schematic carries no junction area) and from wiring. The budget of the plan was 300 ns, so 72 ns of that budget is missed while the row holds with 127 ns of margin.

## Offset split

`lakesizer split` (`make split`) puts 40 copies of the comparator into one deck at each corner's `_mm` section with seed 1, each in its own servo loop, and reads every trip point from one operating point. A second deck gives every device but the pair a huge `mult`, so that only the pair's mismatch is left while the bias point stays the same. Both decks draw the same numbers for the pair, so the share is taken sample by sample. The prediction uses the tool's own Pelgrom coefficients (`build/tables/pelgrom_tt.tsv`, 200 samples, seed 17) and the spec's gm/ID, and neglects the second stage.

| corner | sigma, all devices (mV) | sigma, pair only (mV) | pair share | predicted share |
|---|---|---|---|---|
| tt 1.0 V | 2.250 | 2.153 | 0.916 | 0.908 |
| tt 1.2 V | 2.249 | 2.152 | 0.915 | 0.908 |
| ss 1.0 V | 2.264 | 2.167 | 0.916 | 0.908 |
| ss 1.2 V | 2.261 | 2.165 | 0.917 | 0.908 |
| ff 1.0 V | 2.245 | 2.151 | 0.918 | 0.908 |
| ff 1.2 V | 2.243 | 2.145 | 0.915 | 0.908 |

These are schematic figures from other draws than the sign-off run, so the sigmas differ from the table above by more than their own spread would suggest at first sight. A sigma from 40 samples has a relative spread of about 11 %, and the sign-off run sits near the low end of it. `make split` fails when a corner falls below a share of 0.85.

## Pelgrom coefficients

`lakesizer pelgrom` (`make pelgrom`), tt_mm, seed 17, 200 samples a group, |VGS| and |VDS| of 0.6 V. The kit has no current-factor mismatch term, so the offset comes from the thresholds alone.

| device | L (um) | W (um) | sigma VT (mV) | A_VT (mV um) | A_dVT of a pair (mV um) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 8 | 2.96 | 5.92 | 8.37 |
| nfet_01v8_lvt | 2 | 2 | 2.49 | 4.98 | 7.04 |
| nfet_01v8_lvt | 4 | 1 | 2.63 | 5.26 | 7.43 |
| nfet_01v8_lvt | 11 | 0.5 | 2.51 | 5.88 | 8.32 |
| pfet_01v8_lvt | 0.5 | 8 | 4.87 | 9.75 | 13.78 |
| pfet_01v8_lvt | 2 | 2 | 5.35 | 10.69 | 15.12 |

## SENSE charge

`lakesizer sense` (`make sense`) holds SENSE at 0 V through an nfet_01v8_lvt switch, releases it and ramps it to VTEST in 50 us, the slope it has in the sensor. The charge that the ramp source delivers, less that of the switch alone, is divided by VTEST. The switch is a stand-in (W 1 um, L 0.5 um), not the sensor's reset switch.

| corner | tt 1.0 V | tt 1.2 V | ss 1.0 V | ss 1.2 V | ff 1.0 V | ff 1.2 V |
|---|---|---|---|---|---|---|
| comparator charge over VTEST (fF) | 84.2 | 74.7 | 51.6 | 45.1 | 130.8 | 118.2 |

The plan expected about 40 fF. MP1 is in triode while SENSE is near 0 V and TAIL is held by the mirror, so its gate sees the whole channel, longest at ff 1.0 V. In exploratory runs during sizing, which are not kept in the project, longer pairs at equal area took more charge (L 3 um: 93, 65 and 135 fF at tt, ss and ff 1.0 V; L 4 um: 100, 82 and 134 fF), so the pair stays at L 2 um. The drawn C2 of the capacitor pair must be centred on these figures (finding N1 in `doc/design_review.rst`).

## Crossings

The shortest benches were run once, outside CI, on the extracted comparator at the crossings of the specification's ranges, with `signoff sim` on a scratch configuration that was not kept. Offset figures are 10 samples, seeds 1 to 10, so they are not comparable with the 40-sample row.

| crossing | delay (ns) | offset sigma, 10 samples (mV) | offset without mismatch (mV) |
|---|---|---|---|
| ss, -40 C, 1.0 V | 417.6 | 2.42 | +0.40 |
| tt, -40 C, 1.0 V | 332.6 | 2.40 | +0.15 |
| tt, 85 C, 1.0 V | 320.9 | 2.37 | -1.11 |
| ff, 85 C, 1.0 V | 219.0 | 2.56 | -6.32 |
| ff, 85 C, 1.2 V | 291.9 | 2.38 | -2.44 |

Every crossing meets the delay and offset limits. At ff, 85 C and 1.0 V the comparator has a systematic offset of -6.3 mV, most likely because the first-stage gain is low there and the second stage's own trip point shows at the input. The sigma row does not see it. In the sensor it moves the crossing edge of every pulse of a sample by about the same time, so the step is not affected to first order, but the base pulse moves by about 1.3 us (200 ns a millivolt at 1.0 V). The VDD current at ff, 85 C and 1.2 V is 4.80 uA, within the budget that applies at tt 1.2 V only.

## Tables and benchmark

`lakesizer tables` builds one table a corner in one ngspice process (tt, ss and ff at 27 C, 9,387 rows each, 8 to 12 s each in the CI run). `make benchmark` times the same against one ngspice run per bias point, side by side in one run:

| item | result |
|---|---|
| tt table in one deck | 10.2 s for 9,387 rows (1.08 ms a row) |
| one run per bias point | 8.45 s a point (10 points) |
| ratio | about 7,800 |
| largest gm difference between the two ways | 0 |

## CI time

The last `.ci/run` on a clean clone of main (commit d7682e8), with the shared lock beside it, took 4 minutes 27 s on 8 cores (15.2 core-minutes of user time). The sign-off run with its fault took about 2 minutes of that. On 2 cores we estimate about 9 minutes from the user time, which was not run.
