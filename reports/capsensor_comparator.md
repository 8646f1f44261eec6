# capsensor_comparator

The comparator of the capacitance-to-time sensor compares SENSE (INP) with VTEST (INN) at VDD/4 and drives OUT high while SENSE is above VTEST. Its input pair is a native nMOS pair (nfet_03v3_nvt, L 0.9 um, body on VSS). MN1 takes SENSE and drains into the diode MP1 of a pMOS LVT mirror, and MN2 takes VTEST and drives X, where the mirror device MP2 is its load. X drives the pMOS common-source second stage MP3, whose load MN3 is an nMOS mirror of IBIAS, and an inverter drives OUT. The tail MNT is the same kind of mirror, so no bias branch draws current from VDD.

The native's threshold sits near zero, so the pair stays in saturation from SENSE at 0 V up to VTEST, and its drain sits on the pMOS diode far above its gate. At SENSE = 0 V the SENSE-side device is not cut off. X can only sink what the mirror copies, so MN2 falls into triode with X on TAIL, the tail carries about twice the SENSE-side current, and MN1 conducts with its gate below its source as a follower, with TAIL following SENSE. This is the decided state of the comparator, and it sets neither the trip point nor the SENSE charge.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.2 V |
| INP | input | SENSE, the divider node |
| INN | input | VTEST |
| IBIAS | input | 1 uA into the nMOS diode MNB1 |
| OUT | output | high while INP is above INN |

## Sizes

`lakesizer size` takes the gm/ID, length, current ratio and unit count of each role from `designs/capsensor/spec.tcl`, and the unit width from ID/W of the tt table at 27 C, rounded to 10 nm. The gm/ID of each role was chosen so that the width lands where the schematic study put it, and the pair was then narrowed from 10 to 9 um (see SENSE charge). The output inverter has fixed widths.

| device | role | W per unit / L (um) | units | gm/ID (1/V) | current per device |
|---|---|---|---|---|---|
| MNB1 | IBIAS diode, nfet_01v8_lvt | 8 / 1 | 2 | 24.7 | 1 uA |
| MNT | tail, nfet_01v8_lvt | 8 / 1 | 6 | 24.7 | 3 uA |
| MN1, MN2 | input pair, nfet_03v3_nvt | 9.02 / 0.9 | 4 each | 27.44 | 1.5 uA |
| MP1, MP2 | mirror, pfet_01v8_lvt | 7.75 / 4 | 8 each | 16 | 1.5 uA |
| MP3 | second stage, pfet_01v8_lvt | 5.33 / 1 | 1 | 16 | 0.5 uA |
| MN3 | second-stage load, nfet_01v8_lvt | 8 / 1 | 1 | 24.7 | 0.5 uA |
| MN4, MP4 | inverter | 1 / 0.5, 2 / 0.5 | 1 | | |

Currents are those of the spec at balance, 3.5 uA from VDD in all. The layout generator places the pair in common centroid (ABBA over BAAB) in its own row of thick-oxide units with MV taps, and the mirror devices as a matched set.

## Operating states

`make headroom` solves the node voltages from the tables at the six binding corners and the four crossings, at the trip point and with SENSE at 0 V, and checks every device's |VDS| against the model's saturation voltage. At the trip point every device, the tail included, must be saturated. At SENSE = 0 V every device but MNT and MN2 must be saturated, and those two are named with their decided state instead. Least gated margin at each corner (`make headroom`, commit 9196af9):

| corner | least margin (V) | device |
|---|---|---|
| tt_1v0 | 0.192 | MN1 |
| tt_1v2 | 0.287 | MNT |
| ss_1v0 | 0.138 | MN1 |
| ss_1v2 | 0.260 | MNT |
| ff_1v0 | 0.245 | MN1 |
| ff_1v2 | 0.302 | MP2 |
| ff_1v0_85c | 0.186 | MP2 |
| ss_1v2_m40c | 0.204 | MNT |
| ss_1v0_m40c_low | 0.091 | MN2 |
| ss_1v2_85c_high | 0.308 | MNT |

All are at the trip point. With SENSE at 0 V the least gated margin is 0.195 V (MP1 at ff_1v0_85c).

The same stage writes TAIL, the tail current and the capacitance of the mirror node A at both states (`build/capsensor/comparator_state.tsv`), and `make state` gives the same figures from an ngspice `.op` of the schematic (`build/capsensor/comparator_state_op.tsv`). The `.op` figure of node A sums the intrinsic charge derivatives and the overlap and junction capacitances of every device on A. At tt 1.0 V it gives 1212.1 fF at the trip point, and an AC run of MN1, MP1 and MP2 with the other nodes held gives the same 1212.1 fF (tests/state.test).

| corner | TAIL at SENSE 0 V, tables / .op (mV) | tail current at SENSE 0 V, tables / .op (uA) | tail current at the trip point, .op (uA) | node A at the trip point, tables / .op (fF) |
|---|---|---|---|---|
| tt_1v0 | 89 / 84 | 2.54 / 2.56 | 2.86 | 1298 / 1212 |
| ss_1v0 | 63 / 59 | 2.37 / 2.39 | 2.82 | 1264 / 1187 |
| ff_1v2 | 121 / 117 | 2.67 / 2.67 | 2.97 | 1341 / 1244 |
| ff_1v0_85c | 169 / 166 | 2.82 / 2.81 | 3.02 | 1424 / 1308 |
| ss_1v2_m40c | 0 (below the grid) / 15 | 2.25 / 1.24 | 2.70 | 1155 / 1104 |
| ss_1v0_m40c_low | 0 (below the grid) / 12 | 2.25 / 1.04 | 2.63 | 1153 / 1103 |

The plan expected the tail in triode at SENSE = 0 V at tt and ss. In this build it sits 14 to 113 mV above its saturation voltage at 27 C and 85 C and carries 7 to 15 % less than at the trip point. It is in triode only at -40 C, where TAIL falls to 12 to 15 mV. The check therefore reports the state that the tables give at each corner rather than a fixed one. The tables' VDS grid starts at 0.05 V, so at -40 C the check holds TAIL at 0 V and says so in the row. That and the split of the tail current between the pair devices are listed as `lakesizer:check:headroom_currents`. The tables put node A 4 to 9 % above the `.op`, because their sum of gate capacitances leaves out the diode's cross terms.

## Sign-off figures

Figures of the native pair come from `signoff run signoff/capsensor.toml` on the extracted netlist (commit 9196af9, `build/signoff/capsensor/spec/values.csv`), the schematic delay from `signoff sim signoff/capsensor.toml overdrive --corner ss_1v0 --schematic` and the 200-sample offset from `signoff sim signoff/capsensor.toml offset --samples 200` on the extracted netlist (outside CI). The first design's figures are those of commit d7682e8, and the folded stage's those of commit d0b052f.

| figure | first design (pMOS pair, mirror load) | folded first stage | native pair | limit |
|---|---|---|---|---|
| offset sigma, 40 samples, six corners (comparator_offset_sigma) | 1.756 to 1.771 mV | 2.798 to 2.869 mV | 2.349 to 2.404 mV | 3 mV, plan target 2.7 mV |
| offset sigma, 200 samples | not run | 2.52 to 2.59 mV (schematic, `lakesizer split -samples 200`) | 2.18 to 2.22 mV (extracted) | |
| pair share, `make split`, 40 samples, seed 1 | not run | 0.957 to 0.995 | 0.974 to 0.979 | 0.85 |
| pair share, seed 2 (not gated) | not run | not run | 0.807 to 0.835 | |
| delay at 10 mV overdrive, ss_1v0, extracted (comparator_delay) | 372.6 ns | 2145.5 ns | 184.7 ns (fall), 80.1 ns (rise) | 500 ns, plan target 300 ns |
| delay, same bench on the schematic | 280.5 ns | 1676.8 ns | 93.9 ns (fall), 35.4 ns (rise) | |
| VDD current at tt_1v2, IBIAS not counted (comparator_current) | 4.53 uA | 3.92 uA | 3.21 uA | 5 uA |
| SENSE charge, extracted, every sign-off corner (comparator_sense_charge) | 31.7 to 198.5 fF | 20.9 to 37.3 fF | 33.9 to 41.3 fF (ten corners) | 10 to 45 fF |
| area (comparator_area) | 1875.6 um2 | 9106.5 um2 | 2948.0 um2 | 4000 um2 |
| power-up at ss_1v0 and ff_1v2 (comparator_powerup) | not run | ok at both | ok at both | 1 |
| W/4 fault (comparator_pair_w4) | caught, 3.560 to 3.659 mV | caught, 4.417 to 4.500 mV | caught, 4.118 to 4.140 mV | must fail |
| DRC and LVS | clean, 12 devices | clean, 17 devices | clean, 10 devices | |
| trim beside C2 from schematic charges, margin at both bounding combinations | no drawn C2 served both crossings | 16.23 fF, 7.35 ns | 9.09 fF, 9.04 ns | above 0 |

Every comparator row is met after extraction and is listed in `signoff/met`. The extracted delay is about twice the schematic one. Extraction puts 21 fF of coupling between A and X, which swing in opposite directions, and 59 fF of wiring on X in all, and the signal current of a 10 mV overdrive charges all of it.

## SENSE charge

`lakesizer sense` (`make sense`) holds SENSE at 0 V through an nfet_01v8_lvt switch, releases it and ramps it to VTEST in 50 us, the slope it has in the sensor. The charge that the ramp source delivers, less that of the switch alone, is divided by VTEST. It runs at 18 points (tt, ss and ff, 1.0 and 1.2 V, -40, 27 and 85 C), each at its own temperature, and every sign-off corner takes the charge of its point. The sign-off bench `benches/sense.sp` does the same on the extracted comparator at the ten sign-off corners.

Schematic charge in fF (`make sense`, commit 9196af9):

| process | 1.0 V, -40 C | 1.0 V, 27 C | 1.0 V, 85 C | 1.2 V, -40 C | 1.2 V, 27 C | 1.2 V, 85 C |
|---|---|---|---|---|---|---|
| tt | 29.10 | 26.63 | 25.99 | 27.47 | 25.91 | 25.43 |
| ss | 31.76 | 26.87 | 25.89 | 29.05 | 25.90 | 25.24 |
| ff | 27.95 | 26.70 | 26.21 | 26.95 | 26.09 | 25.70 |

The charge is highest at ss, 1.0 V and -40 C and lowest at ss, 1.2 V and 85 C, the reverse of the first design's order. `lakesizer equations` pairs the highest with cap-low and the lowest with cap-high, and `signoff/capsensor.toml` keeps both combinations as crossing corners (ss_1v0_m40c_low and ss_1v2_85c_high) beside ff_1v0_85c and ss_1v2_m40c. `make equations` fails when the configuration lacks either of them.

After extraction the charge is 33.9 to 41.3 fF, 8.6 to 9.6 fF above the schematic, which is the wiring of INP (11.7 fF in all in the extracted netlist, 3.5 fF of it to TAIL, which follows SENSE, and 3.1 fF to INN). `make check-sense` holds tt_1v0 at 35.39 fF against 26.63 fF from the schematic, a ratio of 1.33 inside its 0.8 to 1.6.

The pair was first sized at 4 x 10/0.9 um a side, as in the schematic study. On the extracted layout it took 44.74 fF at ss 1.0 V -40 C, 0.26 fF under the 45 fF ceiling, with 1.53 to 1.58 mV of offset. At 4 x 9.02/0.9 um the same corner takes 41.31 fF and the offset rises to 2.35 to 2.40 mV (40 samples), still under the 2.7 mV target. A pair of 4 x 12/0.9 um gave 1.69 to 1.74 mV on the schematic but 34.5 to 38.0 fF before any wiring, which with the wiring passes the ceiling.

## Divider and trim

`lakesizer equations -charges build/capsensor/sense_charge.tsv` (`make equations`) takes the schematic charges, 20 fF of sensor wiring, and the 62.5 fF MIM unit with eight units in C1 and seven in C2, and sizes a trim beside C2 so that both bounding combinations sit equally far inside the window of pulse_step_5ff. `make check-trim` does the same with the extracted charge of every sign-off corner in place of the schematic one, keeping the combinations that the 18 points chose.

| item | schematic charges | extracted charges |
|---|---|---|
| trim beside C2 | 9.09 fF, a 1.982 um square of cap_mim_m3_1 | none |
| margin at ss_1v0_m40c_low (ceiling) | 9.04 ns (step 291.0 ns) | 7.60 ns (step 292.4 ns) |
| margin at ss_1v2_85c_high (floor) | 9.04 ns (step 209.0 ns) | 8.15 ns (step 208.2 ns) |
| 5 fF step at the six binding corners | 243.8 to 244.3 ns | 243.6 to 244.2 ns |

Every one of the 54 combinations of a charge point with a passive corner is inside the window with the schematic trim (`build/capsensor/trim.tsv`). With the extracted charges no trim is needed, because the extracted wiring of INP already adds what the trim stood for. The trim is decided again once the sensor top is extracted.

## Offset split

`lakesizer split` (`make split`) puts 40 copies of the comparator into one deck at each corner's `_mm` section, each in its own servo loop, and a second deck leaves only the pair's mismatch. The prediction refers the pMOS mirror to the input by its gm over the pair's gm, from the tool's Pelgrom coefficients (`build/tables/pelgrom_tt.tsv`, which now holds the native at L 0.9 um, 11.77 mV um for a pair) and the spec's gm/ID.

| corner | sigma, all devices, seed 1 (mV) | pair share, seed 1 | sigma, all devices, seed 2 (mV) | pair share, seed 2 | predicted share |
|---|---|---|---|---|---|
| tt 1.0 V | 2.987 | 0.976 | 1.868 | 0.818 | 0.942 |
| tt 1.2 V | 2.983 | 0.978 | 1.857 | 0.827 | 0.942 |
| ss 1.0 V | 2.989 | 0.974 | 1.879 | 0.807 | 0.942 |
| ss 1.2 V | 2.984 | 0.976 | 1.866 | 0.818 | 0.942 |
| ff 1.0 V | 2.985 | 0.978 | 1.858 | 0.827 | 0.942 |
| ff 1.2 V | 2.981 | 0.979 | 1.849 | 0.835 | 0.942 |

Seed 1 gates at 0.85 and passes. Seed 2 is printed and does not gate, and it falls below 0.85 at every corner. At tt 1.0 V the pair's own variance is 8.7 mV2 with seed 1 and 2.85 mV2 with seed 2, against about 4.3 mV2 expected, while the rest adds 0.18 and 0.30 mV2 against 0.26 mV2 predicted. The share of 40 samples therefore follows the pair's own draw, and it is listed as `lakesizer:check:split_spread`. The sign-off's own 40 samples (a different draw on the extracted netlist) give 2.35 to 2.40 mV, and 200 samples give 2.18 to 2.22 mV.

## Power-up

`benches/powerup.sp` ramps VDD from 0 V in 10 us with IBIAS present from the start and INP 50 mV below VTEST, then steps INP 50 mV above VTEST at 20 us and back at 25 us (project row comparator_powerup). It also records the highest OUT level during the ramp and the time that OUT spends above half of the supply it has at that moment, counted while the supply is above 0.3 V. Sign-off run, extracted:

| corner | OUT follows both steps | OUT peak during the ramp | at | time above half the supply |
|---|---|---|---|---|
| ss_1v0 | yes | 0.604 V | 6.04 us | 3.32 us |
| ff_1v2 | yes | 0.428 V | 3.61 us | 1.50 us |

OUT rises while VDD ramps and the bias comes up, and it is low again by the end of the ramp at both corners. A block that reads OUT must ignore it for the first 10 us after power-up.

## Predicted against measured

`make predict` writes 360 figures from the tables: the current, VGS, VDS, signed threshold and VGS minus threshold of all ten devices and the node voltages at the trip point of each binding corner, and the cell figures below. `make check-predicted` pairs each with its measurement (an ngspice `.op` of the schematic on the offset bench's servo, `make split`, or the sign-off run) and writes `reports/capsensor_measured_vs_predicted.md`. The delay is held against two measurements, the extracted one of the sign-off run and the schematic run of `signoff sim`. In the run that wrote the committed report (commit 9196af9), 352 comparisons lie within the spec's tolerance and 9 miss, each listed in `signoff/pending` under `lakesizer:predict:` with its reason.

| figure | predicted | measured | tolerance |
|---|---|---|---|
| offset sigma, six corners | 2.128 mV | 2.349 to 2.404 mV | ratio 1.3 |
| pair share, six corners | 0.942 | 0.974 to 0.979 (40 samples, seed 1) | abs 0.1 |
| delay at ss 1.0 V, schematic | 75.4 ns (fall) | 93.9 ns | ratio 2 |
| delay at ss 1.0 V, extracted | 75.4 ns (fall) | 184.7 ns | ratio 2, listed |
| current at tt 1.2 V | 3.5 uA | 3.21 uA | ratio 1.15 |
| SENSE charge, ten corners | 25.24 to 31.76 fF | 33.91 to 41.31 fF | ratio 1.6 |

The delay model lets the mirror node A settle through the diode MP1, then X slew with the signal current onto MP3's trip voltage, then Y slew with the second stage's current onto the inverter's switching point. It matches the schematic within 1.3, partly by compensation, because the tables hold no junction capacitance (X slews at about 9 mV/ns in the schematic where the model takes about twice that) while its mirror term runs long. It cannot see the wiring that extraction adds. The bias points miss only at the inverter's pMOS MP4 (2 um wide), whose threshold the 10 um tables put 50 to 57 mV too high in magnitude. A threshold read with the wrong sign misses by about 0.9 V at every pMOS device, and the planted fault `pfet_threshold_sign` is caught that way in the sign-off run (`MISS tt_1v0 vth MP1 outside abs 0.03`).

## Crossings

The shortest benches were run once, outside CI, on the extracted comparator with `signoff sim` and a copy of `signoff/capsensor.toml` that adds eight corners, each at its own temperature and passive corner (offset without mismatch, overdrive, supply, SENSE charge and power-up, commit 9196af9 sizes). The four crossings of the sign-off run are in the table too.

| crossing | delay (ns) | offset without mismatch (mV) | VDD current (uA) | SENSE charge (fF) | power-up, OUT peak |
|---|---|---|---|---|---|
| ss, 1.0 V, -40 C, cap low (sign-off) | 166.3 | 0.62 | 2.67 | 41.31 | ok, 0.74 V |
| ss, 1.2 V, -40 C, cap high (sign-off) | 172.5 | 0.57 | 2.74 | 38.25 | ok, 0.74 V |
| ff, 1.0 V, 85 C, cap low (sign-off) | 184.0 | 1.46 | 3.46 | 34.86 | ok, 0.38 V |
| ss, 1.2 V, 85 C, cap high (sign-off) | 206.8 | 0.93 | 3.32 | 33.91 | ok, 0.50 V |
| ff, 1.2 V, 85 C, cap low | 187.4 | 1.36 | 3.50 | 34.29 | ok, 0.38 V |
| tt, 1.0 V, -40 C, cap high | 159.5 | 0.89 | 2.73 | 38.17 | ok, 0.65 V |
| tt, 1.2 V, 85 C, cap low | 197.9 | 1.12 | 3.39 | 34.06 | ok, 0.42 V |
| ff, 1.0 V, -40 C, cap high | 152.6 | 1.11 | 2.84 | 36.77 | ok, 0.55 V |
| ss, 1.0 V, 85 C, cap low | 201.2 | 1.00 | 3.28 | 34.65 | ok, 0.50 V |
| ff, 1.2 V, -40 C, cap low | 156.9 | 0.96 | 2.95 | 35.65 | ok, 0.56 V |

Every crossing meets every comparator row. The slowest delay is 206.8 ns at ss, 1.2 V and 85 C, and the highest charge stays the bounding one of the sign-off run. The systematic offset stays between 0.57 and 1.46 mV and moves both pulse edges of a sample alike.

## Earlier designs

The first design had a pfet_01v8_lvt pair into an nMOS LVT mirror. It met the delay (372.6 ns extracted), but its SENSE-side device sat in triode while SENSE was near 0 V, so its SENSE charge ran from 31.7 to 198.5 fF over the corners after extraction, and no drawn C2 kept the 5 fF step inside its window at both passive crossings.

The folded first stage that replaced it kept the pMOS pair in saturation and the charge at 20.9 to 37.3 fF, but lost the delay and the area. Its attempts, as they stood in `signoff/pending`:

| row | attempt | result |
|---|---|---|
| comparator_delay | (1) top loads at gm/ID 8.5 | 1834 ns extracted, the table headroom check failed at ss_1v0 (MC1, -29 mV) |
| comparator_delay | (2) top loads at gm/ID 10, the committed sizes | 2145.5 ns extracted |
| comparator_delay | (3) static top sources on a bias node with a small mirror for the rest, nMOS clamps on X and FOLD | 258 to 330 ns on the schematic, about 4 mV of mirror offset; a 20 um2 mirror gave 773 ns |
| comparator_delay | (4) common-mode loop through ideal 4 MOhm resistors, pMOS clamps, differential second stage | 202 ns at ff 85 C 1.0 V, 821 ns at tt 1.0 V, 2.76 us at ss 1.0 V (schematic) |
| comparator_delay | (5) the same loop built from the device set | 148 to 246 ns at all eight corners on the schematic, pair share 0.62 to 0.71 at seed 1, not committed |
| comparator_delay | (6) that loop through layout and sign-off | 747.3 ns extracted, power-up failing, 14,355 um2, pair share 0.785 to 0.860 at 200 samples |
| comparator_area | (1) loads at gm/ID 10 before taps between long units | 8510 um2, failing Magic's latch-up rules LU.2 and LU.3 |
| comparator_area | (2) loads at gm/ID 8.5 | 8144 um2, the same DRC failure |
| comparator_area | (3) the committed sizes with taps | 9106.5 um2, DRC clean |

The folded stage missed its delay and its area, and both rows stood in `signoff/pending` with these attempts. The delay was set by the top-load mirror. Its gate node FOLD carries the gate area of ML1 and ML2 (2 x 4 x 7.5/20 um, about 3.4 pF), which the 85 % pair share needs. While SENSE sits at 0 V the SENSE-side cascode carries only about 0.2 of the tail, and after the step it must carry about 0.75, so ML2 copies a current that changes by 0.55 of the tail through a time constant C/gm of about 500 ns at ss 1.0 V. X only turns once the copied current is within the 10 mV signal (about 3 % of that change) of its end value, which takes about three time constants. A load small enough for 500 ns leaves the top load with about 1.1 mV of input-referred offset, and the pair share then falls to about 0.75. Static top sources on a bias node with a small mirror for the rest reached 258 to 330 ns on the schematic, but with a mirror small enough for that speed its offset alone was about 4 mV, and a larger mirror brought the delay back to 773 ns. A first try at a top load with a common-mode loop (the top gates on the average of FOLD and X through ideal 4 MOhm resistors, pMOS diode clamps between the two nodes and a differential second stage) gave 202 ns at ff 85 C 1.0 V and 821 ns at tt 1.0 V on the schematic, but 2.76 us at ss 1.0 V. There the 0.6 V clamps let X fall onto its cascode while SENSE sits at 0 V, and the common mode recovers only through the resistors and the top gates, about 14 us. The same loop built from the device set then met the delay on the schematic. Its top gates sit on a node G set by two nfet_01v8_lvt diodes (4/0.5 um) from FOLD and X at about 10 nA each into a stacked 0.42/20 um sink on NB, pfet_01v8_lvt clamps (3/0.5 um, each well on its own source) limit FOLD against X to about 0.38 V, and a differential nMOS second stage compares FOLD with X. On the schematic it gave 210 and 217 ns at ss 1.0 V and 148 to 246 ns at all eight corners, with the systematic offset within 2 mV and the table headroom check passing once the native was shortened to 0.59 um. It was not committed, because `make split` measured a pair share of 0.62 to 0.71 at seed 1 against a prediction of 0.88. A run with the mismatch of groups of devices switched on one at a time (tt 1.0 V, seed 1, 40 samples) gave 2.19 mV for the pair alone, 2.56 mV with the sinks and top load, 0.3 mV for the bias devices and cascodes, and 0.06 to 0.2 mV for the second stage once it was drawn at 6/4 um. With 40 samples the cross term between the pair's draws and the others' moves the measured share by about 0.1 to 0.15 either way, so the folded comparator's 0.96 to 0.99 and this variant's 0.62 to 0.71 both sit within that spread of their predictions (`lakesizer:check:split_spread`). We later found that the 0.3 mV of that group came from the cascodes (L 0.5 um), not from the bias devices (0.01 mV).

The sixth attempt took that loop through layout and sign-off. Its spec and headroom changes are not in the repository. The cascodes went to L 1 um, which halved their part of the offset (0.26 to 0.13 mV at tt 1.0 V and 0.44 to 0.23 mV at ff 1.2 V, 40 samples), because a cascode's threshold error moves its source and the pair and sink currents follow through their output conductance. The loads went to gm/ID 12 (4 x 13.64/20 um a side) with 8/0.5 um cm_sense diodes, and the second stage to 2/1 um. On the schematic the delay at ss 1.0 V was 206 ns rising and 214 ns falling. `signoff run signoff/capsensor.toml` on its extracted layout, with the folded comparator as then committed beside it:

| figure | attempt 6 | folded stage as committed |
|---|---|---|
| delay at ss 1.0 V, extracted | 747.3 ns | 2145.5 ns |
| offset sigma, six corners, 40 samples | 2.42 to 2.68 mV | 2.798 to 2.869 mV |
| SENSE charge, eight corners | 21.7 to 37.2 fF | 20.9 to 37.3 fF |
| current at tt 1.2 V | 3.87 uA | 3.92 uA |
| power-up at ss_1v0 and ff_1v2 | fails at both | met |
| area | 14,355 um2 | 9,106.5 um2 |
| pair share, `lakesizer split`, 40 samples, seed 1 | 0.62 to 0.73 | 0.957 to 0.995 |
| pair share, 200 samples, seed 1 | 0.785 to 0.860 | 0.918 to 0.957 |

Power-up fails because OUT stays low through the 50 mV steps, with 1.77 uA drawn from VDD at 30 us against 3.87 uA at the operating point. G carries about 18 pF of top-load gate and is moved only by the cm_sense diodes, which carry about 5 nA each. The extracted delay is three times the schematic's, and we did not separate the clamps' own wells on FOLD and X from the wiring. At ff the first-stage gain falls to 11 at 1.2 V and 3.3 at 85 C 1.0 V, because ML1 and ML2 sit close to triode there (0.67 uS of output conductance at ff 1.2 V), so the second stage's mismatch reaches the input. With a 6/4 um second stage the share at ff was 0.864 to 0.868 (200 samples, sinks at gm/ID 17), but the schematic delay at ss 1.0 V was 410 to 580 ns. A third device in the cm_sink stack, smaller clamps or wider cm_sense diodes raise the gain, and each costs delay (370 to 650 ns on the schematic at ss 1.0 V).

The sinks set the limit of the share. At L 20 um, the end of the kit's model bins, their input-referred offset stays between 0.7 and 0.8 mV at any gm/ID from 12 to 17 (predicted from the Pelgrom table, 0.80 mV measured at gm/ID 16), because in moderate inversion their area grows about as the square of gm/ID while their gain to the input grows as gm/ID. Only a longer sink lowers it. A series stack of two sinks (and of the bias devices they mirror) dropped the first-stage gain to 28 at tt 1.0 V and 6.6 at ff 1.2 V on the schematic. The stack needs more drain voltage than a single sink, and the cascode bias leaves MN1 only 7 mV of headroom margin at ff 85 C 1.0 V as it is. With the pair at about 2.35 mV (200 samples), an 85 % share lets the rest add about 1.0 mV, and the sinks alone take 0.8 mV of it. A smaller pair would raise that allowance, but the offset row's 3 mV leaves little room for it. The folded stage with its mirror top load was therefore kept until the native pair replaced it.

#### Crossings of the folded stage

The shortest benches were run once, outside CI, on the extracted comparator with `signoff sim signoff/capsensor.toml offset overdrive comparator_supply sense --samples 0`, at the corners ss_1v2_m40c and ff_1v0_85c with `--at vdd=1.0` or `--at vdd=1.2`. The offset is that of the comparator without mismatch.

| crossing | delay (ns) | offset without mismatch (mV) | VDD current (uA) | SENSE charge (fF) |
|---|---|---|---|---|
| ss, -40 C, 1.0 V | 2310.5 | +3.42 | 3.85 | 24.7 |
| ff, 85 C, 1.0 V | 2354.1 | -0.29 | 3.86 | 37.3 |
| ff, 85 C, 1.2 V | 2713.9 | -1.04 | 3.89 | 34.4 |

The systematic offset at ff, 85 C and 1.0 V is -0.29 mV, against -6.3 mV for the first design, because the folded stage keeps its gain there. The delay misses the 500 ns of comparator_delay at every crossing, for the reason given above.

## CI time

The `.ci/run` on a clean clone of main at commit 350e86d, with the shared lock beside it, took 13 min 15 s on 8 cores (36 min 51 s of user time) and passed: 959 tcltest cases, `SIGNOFF OPEN` with both planted faults caught, every row of `signoff/met` met, and all 360 predicted figures inside their tolerance or listed. Other work ran on the machine at the same time for part of it. The sign-off run's faults check took about 4 minutes of that, most of it for `pfet_threshold_sign`, whose patched copy rebuilds the tables, sizes, SENSE charge, operating states and offset split (now with two seeds) and runs its own sign-off of the spec rows before `lakesizer compare` fails. On 2 cores we estimate about 20 minutes from the user time, which was not run.
