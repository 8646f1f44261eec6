# capsensor_comparator

The comparator of the capacitance-to-time sensor compares SENSE (INP) with VTEST (INN) at VDD/4 and drives OUT high while SENSE is above VTEST. Its first stage is folded. The pfet_01v8_lvt pair MP1 and MP2 sits in its own n-well tied to the common source (TAIL), and its drains A and B fold into nMOS sinks MN1 and MN2, each carrying about 1.25 times the tail, through the nMOS cascodes MC1 and MC2. A pMOS mirror (ML1 as diode at FOLD, ML2 at X) forms the top load. X drives an nMOS common-source second stage with a pMOS current-source load, and an inverter drives OUT.

IBIAS (1 uA into the pin) flows through the native diode MNCB (nfet_03v3_nvt) and then the nMOS diode MNB1, so the cascode gates (the IBIAS node) sit one native VGS above the sink gates (NB) and cost no VDD current. The native is sized so that A stays near 0.2 V when SENSE is at 0 V and all of the tail flows through MP1, the state in which the SENSE-side cascode carries the least current. A replica of the cascode at that current stacked on the sink diode would hold A at the sink diode's VGS, about 0.5 V, which is above TAIL at ff 85 C with SENSE at 0 V (about 0.3 V), so the level shift comes from a native device instead. MNB2 feeds the pMOS diode MPB1, which biases the tail and the second-stage load.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.2 V |
| INP | input | SENSE, the divider node |
| INN | input | VTEST |
| IBIAS | input | 1 uA into the native diode |
| OUT | output | high while INP is above INN |

## Sizes

`lakesizer size` takes the gm/ID, length, current ratio and unit count of each role from `designs/capsensor/spec.tcl`, and the unit width from ID/W of the tt table at 27 C. Widths are rounded to 10 nm. The output inverter has fixed widths.

| device | role | W per unit / L (um) | units | gm/ID (1/V) | current per device |
|---|---|---|---|---|---|
| MNCB | cascode bias, native diode | 0.42 / 0.6 | 1 | 12 | 1 uA (IBIAS) |
| MNB1, MNB2 | bias, nMOS diode and mirror | 5.62 / 20 | 3, 1 | 16 | 1 uA, 0.33 uA |
| MPB1 | bias, pMOS diode | 5.91 / 2 | 1 | 16 | 0.33 uA |
| MPT | tail | 5.85 / 2 | 4 | 16 | 1.33 uA |
| MP1, MP2 | input pair | 4.6 / 2 | 4 each | 17 | 0.67 uA |
| MN1, MN2 | sinks | 5.62 / 20 | 5 each | 16 | 1.67 uA |
| MC1, MC2 | cascodes | 8.84 / 0.5 | 1 each | 24.5 | 1 uA |
| ML1, ML2 | top-load mirror | 7.5 / 20 | 4 each | 10 | 1 uA |
| MN3, MP3 | second stage and its load | 1.09 / 4, 5.91 / 2 | 1 | 16 | 0.33 uA |
| MN4, MP4 | inverter | 1 / 0.5, 2 / 0.5 | 1 | | |

Currents are those of the spec at balance. The sinks sit at gm/ID 16, near the top of the 12 to 17 of the plan. At gm/ID 12 an ngspice operating point left them up to 12 mV below their saturation voltage with SENSE at VTEST at every binding corner, and at L 20 um their offset referred to the input is lower at gm/ID 16 (0.74 mV) than at gm/ID 12 (0.82 mV), at twice the gate area. The sinks and loads sit at L 20 um, the longest length that the kit's model bins cover, which is why their gate area is large.

## Headroom

`lakesizer headroom` (`make headroom`) solves the node voltages of the first stage from the tables at the six binding corners and at the two crossings (ff at 1.0 V and 85 C, ss at 1.2 V and -40 C), with SENSE at 0 V and at VTEST, and checks every device's |VDS| against the model's saturation voltage, which the tables now hold as the column vdsat. The output side is checked where X crosses the second stage's threshold, because below that point the comparator has decided. The netlist and layout are not written until the check passes. Least margins of the committed sizes (`make headroom` in this issue's work):

| corner | least margin (V) | device and SENSE |
|---|---|---|
| tt_1v0 | 0.107 | MN1, VTEST |
| tt_1v2 | 0.109 | MN2, VTEST |
| ss_1v0 | 0.019 | MC1, VTEST |
| ss_1v2 | 0.129 | MN1, VTEST |
| ff_1v0 | 0.089 | MN1, VTEST |
| ff_1v2 | 0.090 | MN2, VTEST |
| ff_1v0_85c | 0.001 | MP1, 0 V |
| ss_1v2_m40c | 0.095 | MC1, VTEST |

An ngspice operating point of the schematic at tt 1.0 V with INP at 0 V gives TAIL, A, FOLD, NB and the IBIAS node within 24 mV of the table solution (a scratch deck with the sizes of that moment, not kept). At ff_1v0_85c the same comparison gives MP1 a margin of 14 mV with SENSE at 0 V against 1 mV from the tables, and the smallest margin of any device in the .op at the eight corners is that one. The check takes every branch current from the spec ratios, not the mirrored current at each device's VDS, which is listed as `lakesizer:check:headroom_currents`.

## Sign-off figures

Figures below come from `signoff run signoff/capsensor.toml` in this issue's work, on the extracted netlist (`build/signoff/capsensor/spec/values.csv`). The first design's figures are those of the previous report (commit d7682e8), and its SENSE charge after extraction was measured with the new sense bench through `signoff sim` before the redesign.

| figure | first design (mirror-load pair) | folded first stage | limit |
|---|---|---|---|
| offset sigma, 40 samples, six corners (comparator_offset_sigma) | 1.756 to 1.771 mV | 2.798 to 2.869 mV | 3 mV |
| delay at 10 mV overdrive, ss_1v0, extracted (comparator_delay) | 372.6 ns | 2145.5 ns | 500 ns, plan target 300 ns |
| delay, same bench on the schematic | 280.5 ns | 1676.8 ns | |
| VDD current at tt_1v2, IBIAS not counted (comparator_current) | 4.53 uA | 3.92 uA | 5 uA |
| area (comparator_area) | 1875.6 um2 | 9106.5 um2 | 4000 um2 |
| power-up at ss_1v0 and ff_1v2 (comparator_powerup) | not run | ok at both | 1 |
| W/4 fault (comparator_pair_w4) | caught, 3.560 to 3.659 mV | caught, 4.417 to 4.500 mV | must fail |
| DRC and LVS | clean, 12 devices | clean, 17 devices | |

The delay and the area are listed in `signoff/pending` with their attempts. The delay is set by the top-load mirror. Its gate node FOLD carries the gate area of ML1 and ML2 (2 x 4 x 7.5/20 um, about 3.4 pF), which the 85 % pair share needs. While SENSE sits at 0 V the SENSE-side cascode carries only about 0.2 of the tail, and after the step it must carry about 0.75, so ML2 copies a current that changes by 0.55 of the tail through a time constant C/gm of about 500 ns at ss 1.0 V. X only turns once the copied current is within the 10 mV signal (about 3 % of that change) of its end value, which takes about three time constants. A load small enough for 500 ns leaves the top load with about 1.1 mV of input-referred offset, and the pair share then falls to about 0.75. Static top sources on a bias node with a small mirror for the rest reached 258 to 330 ns on the schematic, but with a mirror small enough for that speed its offset alone was about 4 mV, and a larger mirror brought the delay back to 773 ns. A first try at a top load with a common-mode loop (the top gates on the average of FOLD and X through ideal 4 MOhm resistors, pMOS diode clamps between the two nodes and a differential second stage) gave 202 ns at ff 85 C 1.0 V and 821 ns at tt 1.0 V on the schematic, but 2.76 us at ss 1.0 V. There the 0.6 V clamps let X fall onto its cascode while SENSE sits at 0 V, and the common mode recovers only through the resistors and the top gates, about 14 us. The same loop built from the device set then met the delay on the schematic. Its top gates sit on a node G set by two nfet_01v8_lvt diodes (4/0.5 um) from FOLD and X at about 10 nA each into a stacked 0.42/20 um sink on NB, pfet_01v8_lvt clamps (3/0.5 um, each well on its own source) limit FOLD against X to about 0.38 V, and a differential nMOS second stage compares FOLD with X. On the schematic it gave 210 and 217 ns at ss 1.0 V and 148 to 246 ns at all eight corners, with the systematic offset within 2 mV and the table headroom check passing once the native was shortened to 0.59 um. It was not committed, because `make split` measured a pair share of 0.62 to 0.71 at seed 1 against a prediction of 0.88. A run with the mismatch of groups of devices switched on one at a time (tt 1.0 V, seed 1, 40 samples) gave 2.19 mV for the pair alone, 2.56 mV with the sinks and top load, 0.3 mV for the bias devices and cascodes, and 0.06 to 0.2 mV for the second stage once it was drawn at 6/4 um. With 40 samples the cross term between the pair's draws and the others' moves the measured share by about 0.1 to 0.15 either way, so the committed comparator's 0.96 to 0.99 and this variant's 0.62 to 0.71 both sit within that spread of their predictions (`lakesizer:check:split_spread`). We later found that the 0.3 mV of that group came from the cascodes (L 0.5 um), not from the bias devices (0.01 mV).

The sixth attempt took that loop through layout and sign-off. Its spec and headroom changes are not in the repository. The cascodes went to L 1 um, which halved their part of the offset (0.26 to 0.13 mV at tt 1.0 V and 0.44 to 0.23 mV at ff 1.2 V, 40 samples), because a cascode's threshold error moves its source and the pair and sink currents follow through their output conductance. The loads went to gm/ID 12 (4 x 13.64/20 um a side) with 8/0.5 um cm_sense diodes, and the second stage to 2/1 um. On the schematic the delay at ss 1.0 V was 206 ns rising and 214 ns falling. `signoff run signoff/capsensor.toml` on its extracted layout, with the committed comparator beside it:

| figure | attempt 6 | committed |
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

The sinks set the limit of the share. At L 20 um, the end of the kit's model bins, their input-referred offset stays between 0.7 and 0.8 mV at any gm/ID from 12 to 17 (predicted from the Pelgrom table, 0.80 mV measured at gm/ID 16), because in moderate inversion their area grows about as the square of gm/ID while their gain to the input grows as gm/ID. Only a longer sink lowers it. A series stack of two sinks (and of the bias devices they mirror) dropped the first-stage gain to 28 at tt 1.0 V and 6.6 at ff 1.2 V on the schematic. The stack needs more drain voltage than a single sink, and the cascode bias leaves MN1 only 7 mV of headroom margin at ff 85 C 1.0 V as it is. With the pair at about 2.35 mV (200 samples), an 85 % share lets the rest add about 1.0 mV, and the sinks alone take 0.8 mV of it. A smaller pair would raise that allowance, but the offset row's 3 mV leaves little room for it. We therefore keep the mirror-load comparator.

## SENSE charge

`lakesizer sense` (`make sense`) holds SENSE at 0 V through an nfet_01v8_lvt switch, releases it and ramps it to VTEST in 50 us, the slope it has in the sensor. The charge that the ramp source delivers, less that of the switch alone, is divided by VTEST. It now runs at the six binding corners and the two crossings, each at its own temperature, in parallel. The sign-off bench `benches/sense.sp` does the same on the extracted comparator (project row comparator_sense_charge, 10 to 45 fF at all eight corners).

| corner | first design, schematic (fF) | first design, extracted (fF) | folded, schematic (fF) | folded, extracted (fF) |
|---|---|---|---|---|
| tt_1v0 | 84.2 | 94.9 | 19.4 | 28.2 |
| tt_1v2 | 74.7 | 85.3 | 16.8 | 25.5 |
| ss_1v0 | 51.6 | 61.8 | 18.5 | 27.2 |
| ss_1v2 | 45.1 | 55.2 | 15.8 | 24.5 |
| ff_1v0 | 130.8 | 141.9 | 20.9 | 29.8 |
| ff_1v2 | 118.2 | 129.3 | 18.2 | 27.0 |
| ff_1v0_85c | 186.8 | 198.5 | 28.2 | 37.3 |
| ss_1v2_m40c | not run | 31.7 | 12.5 | 20.9 |

The pair stays in saturation from SENSE at 0 V to VTEST, so its channel charge follows SENSE through the bootstrapped well instead of loading it, and the spread over the eight corners falls from 32 to 199 fF to 20.9 to 37.3 fF after extraction. The extracted figures hold about 9 fF more than the schematic ones, mostly the wiring of INP. `lakesizer sense-check` (`make check-sense`) compares the extracted figure at tt_1v0 with the schematic one and fails outside 0.8 to 1.6 times, which catches a factor of 2 either way.

## Power-up

`benches/powerup.sp` ramps VDD from 0 V in 10 us with IBIAS present from the start and INP 50 mV below VTEST, then steps INP 50 mV above VTEST at 20 us and back at 25 us (project row comparator_powerup, at ss_1v0 and ff_1v2, in the sign-off run).

| corner | OUT follows both steps | OUT low at the end of the ramp | VDD current at 30 us over the operating-point current | OUT peak during the ramp |
|---|---|---|---|---|
| ss_1v0 | yes | yes | 3.069 / 3.070 uA | 0.12 V |
| ff_1v2 | yes | yes | 3.026 / 3.027 uA | 0.20 V |

## Divider and trim

`lakesizer equations -charges build/capsensor/sense_charge.tsv` (`make equations`) takes the schematic charges above, 20 fF of wiring, and the 62.5 fF MIM unit with eight units in C1 and seven in C2, and centres the two crossings in the window of pulse_step_5ff with a trim beside C2:

| item | result |
|---|---|
| trim beside C2 | 16.23 fF, a 2.699 um square of cap_mim_m3_1 |
| margin at ss_1v2_m40c (cap high) | 7.35 ns (step 207.4 ns) |
| margin at ff_1v0_85c (cap low) | 7.35 ns (step 292.6 ns) |
| 5 fF step at the six binding corners | 242.4 to 244.9 ns |

The extracted charges are 8 to 9 fF higher, much of it the wiring that the 20 fF figure already stands for. The trim is sized again from the extracted sensor once the capacitor pair exists.

## Offset split

`lakesizer split` (`make split`) puts 40 copies of the comparator into one deck at each corner's `_mm` section with seed 1, each in its own servo loop, and reads every trip point from one operating point. A second deck gives every device but the pair a huge `mult`, so that only the pair's mismatch is left. The prediction now refers the sinks and the top load to the input by their gm over the pair's gm, from the tool's own Pelgrom coefficients (`build/tables/pelgrom_tt.tsv`, 200 samples, seed 17) and the spec's gm/ID.

| corner | sigma, all devices (mV) | sigma, pair only (mV) | pair share | predicted share |
|---|---|---|---|---|
| tt 1.0 V | 2.700 | 2.668 | 0.976 | 0.860 |
| tt 1.2 V | 2.696 | 2.666 | 0.978 | 0.860 |
| ss 1.0 V | 2.741 | 2.681 | 0.957 | 0.860 |
| ss 1.2 V | 2.724 | 2.679 | 0.967 | 0.860 |
| ff 1.0 V | 2.669 | 2.662 | 0.995 | 0.860 |
| ff 1.2 V | 2.673 | 2.660 | 0.990 | 0.860 |

A run of the same tool with 200 copies a deck (`lakesizer split -samples 200 -seed 1`, not part of `make`) gives a pair share of 0.918 to 0.957, with 2.46 to 2.48 mV for the pair alone and 2.52 to 2.59 mV for all devices, so the committed comparator's share lies above the prediction, not only at the 40 draws of the gate.

The prediction gives the pair 2.27 mV, the sinks 0.74 mV and the top load 0.55 mV. With 40 paired samples the measured share scatters by about 0.1 to 0.15 around the expected one, and these draws put it above it (`lakesizer:check:split_spread`). The pair alone measures 2.67 mV against the predicted 2.27 mV, so the total of about 2.7 to 2.9 mV sits closer to the 3 mV limit than the 2.45 mV that the sizing aimed at.

## Offset bench

The offset bench now finds the trip point with a servo: INP is driven from OUT through a gain of -1000, so one operating point settles at the input where OUT is at VDD/2. On the extracted comparator at tt_1v0, sample 1, it gives -4.4880 mV against -4.4852 mV from the two DC sweeps it replaces, in 0.4 s instead of 17.6 s. A comparator that cannot trip within 150 mV prints no offset, which voids the run.

## Crossings

The shortest benches were run once, outside CI, on the extracted comparator with `signoff sim signoff/capsensor.toml offset overdrive comparator_supply sense --samples 0`, at the corners ss_1v2_m40c and ff_1v0_85c with `--at vdd=1.0` or `--at vdd=1.2`. The offset is that of the comparator without mismatch.

| crossing | delay (ns) | offset without mismatch (mV) | VDD current (uA) | SENSE charge (fF) |
|---|---|---|---|---|
| ss, -40 C, 1.0 V | 2310.5 | +3.42 | 3.85 | 24.7 |
| ff, 85 C, 1.0 V | 2354.1 | -0.29 | 3.86 | 37.3 |
| ff, 85 C, 1.2 V | 2713.9 | -1.04 | 3.89 | 34.4 |

The systematic offset at ff, 85 C and 1.0 V is -0.29 mV, against -6.3 mV for the first design, because the folded stage keeps its gain there. The delay misses the 500 ns of comparator_delay at every crossing, for the reason given above.

## Predicted against measured

`make predict` writes 592 figures for the committed comparator from the tables: the current, VGS, VDS, signed threshold and VGS minus threshold of all 17 devices and ten node voltages at the trip point of each binding corner, and the cell figures below. `make check-predicted` pairs each with its measurement (an ngspice `.op` of the schematic on the offset bench's servo, `make split`, or the sign-off run) and writes `reports/capsensor_measured_vs_predicted.md`. In the run that wrote the committed report, 545 figures lie within the spec's tolerance and 47 miss. Each miss is listed in `signoff/pending` under `lakesizer:predict:` with its reason.

| figure | predicted | measured | tolerance |
|---|---|---|---|
| offset sigma, six corners | 2.451 mV | 2.798 to 2.869 mV | ratio 1.3 |
| pair share, six corners | 0.860 | 0.957 to 0.995 (40 samples) | abs 0.1, five corners listed |
| delay at ss 1.0 V | 1312.2 ns | 2146 ns | ratio 2 |
| current at tt 1.2 V | 4.0 uA | 3.919 uA | ratio 1.15 |
| SENSE charge, eight corners | 12.45 to 28.17 fF | 20.91 to 37.31 fF | ratio 1.6, ss_1v2_m40c listed |

The bias-point misses come from the tables' 10 um reference width. The native MNCB (0.42 um) is predicted about 50 mV high in VGS and threshold, and the pair and the inverter's pMOS about 35 to 60 mV high in threshold magnitude. The cascodes' VDS carry the node errors of X and B. A threshold read with the wrong sign misses by about 0.8 V at every pMOS device, and the planted fault `pfet_threshold_sign` is caught that way in the sign-off run.

## Tables and benchmark

`lakesizer tables` builds one table a corner in one ngspice process: tt, ss and ff at 27 C, and ff at 85 C and ss at -40 C for the crossings. The grid now holds VDS from 0.05 V and VSB up to 0.6 V (for the native at NB), and the model's vdsat, 16,092 rows a table. The benchmark below is from the earlier grid (commit d7682e8) and was not run again.

| item | result |
|---|---|
| tt table in one deck | 10.2 s for 9,387 rows (1.08 ms a row) |
| one run per bias point | 8.45 s a point (10 points) |
| ratio | about 7,800 |
| largest gm difference between the two ways | 0 |

## CI time

The `.ci/run` on a clean clone of main at commit 96d8f84, with the shared lock beside it, took 10 min 34 s on 8 cores (26 min 46 s of user time). The sign-off run's faults check took 268 s of that, most of it for `pfet_threshold_sign`, whose patched copy rebuilds the tables, sizes, SENSE charge and offset split and runs its own sign-off of the spec rows before `lakesizer compare` fails. Before the prediction stage (commit d0b052f) the same run took 4 min 13 s (12 min 17 s of user time). With the swept offset bench of an earlier build the sign-off run alone took 15 min 47 s and 120 core-minutes. On 2 cores we estimate about 15 minutes from the user time, which was not run.
