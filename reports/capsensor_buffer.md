# capsensor_buffer

The ramp buffer copies the sawtooth on RAMP_IN to RAMP, which drives C1 of the capacitor pair. It is an op-amp in unity gain with a native nMOS input pair (nfet_03v3_nvt) on an nMOS tail, folded into pMOS current sources and pMOS cascodes over an nMOS mirror, and an nMOS common-source output under a pMOS pull-up. The feedback device MN1 (gate on RAMP) drains into the diode side FA of the fold, and MN2 (gate on RAMP_IN) into the output side FB. A 200 fF cap_mim_m3_1 from FB to RAMP compensates the loop through the cascode MP4. The bias nets VBP (top sources and pull-up) and VBC (cascode gates) come from pMOS diodes fed by nMOS mirrors of IBIAS, whose diode is the comparator's MNB1.

The native pair stays on from about 0.1 V to 0.85 VDD, so the crossing (RAMP a little above VDD/2) lies well inside its range and no hand-over between pairs lies near it. The output suits the sawtooth: the rise needs only nanoamps into the divider, while the fall is sunk by the nMOS driver at the slew that the tail current over the compensation capacitor sets.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.2 V |
| RAMP_IN | input | sawtooth from 0 V to VDD |
| RAMP | output | buffered sawtooth, C1's bottom plates |
| IBIAS | input | gate line of the comparator's IBIAS diode |

## Sizes

`lakesizer size` sizes every role from the tt table at 27 C, the native pair from the nfet_03v3_nvt tables, and the compensation capacitor from the kit's MIM formula at the nominal corner (`designs/capsensor/spec.tcl`, `capacitors` key).

| device | role | W per unit / L (um) | units | gm/ID (1/V) | current per unit |
|---|---|---|---|---|---|
| MNT | tail, nfet_01v8_lvt | 9.6 / 1 | 1 | 24.7 | 0.6 uA |
| MN1, MN2 | input pair, nfet_03v3_nvt | 2.94 / 0.9 | 1 each | 24.5 | 0.3 uA |
| MP1, MP2 | top sources, pfet_01v8_lvt | 4.12 / 2 | 2 each | 14 | 0.45 uA |
| MP3, MP4 | cascodes, pfet_01v8_lvt | 3.41 / 0.5 | 1 each | 16.3 | 0.6 uA |
| MN3, MN4 | fold mirror, nfet_01v8_lvt | 1.88 / 4 | 1 each | 15.8 | 0.6 uA |
| MN5 | driver, nfet_01v8_lvt | 1.46 / 1 | 1 | 17.3 | 1.45 uA |
| MP5 | pull-up, pfet_01v8_lvt | 4.12 / 2 | 3 | 14 | 0.45 uA |
| MP6, MN6 | VBP diode and its sink | 4.12 / 2, 7.2 / 1 | 1 | 14, 24.7 | 0.45 uA |
| MP7, MN7 | VBC diode and its sink | 1.41 / 4, 7.2 / 1 | 1 | 8, 24.7 | 0.45 uA |
| CC | compensation, cap_mim_m3_1 | 9.85 / 9.85 | 1 | | 200 fF |

The layout comes from the same generator as the comparator, with the capacitor placed above the rows and its plates reached from the metal1 trunks of FB and RAMP (`layout/capsensor_buffer.tcl`, 1,259 um2). DRC and LVS are clean.

## Figures after extraction

The ramp bench (`benches/ramp.sp`, post-processing in `benches/ramp_post.py`) runs one sawtooth of 100 us and its 1 us reset on the extracted buffer, with the extracted capacitor pair as its load: C1 in series with C2 during the ramp, and all of C1 with SENSE held at 0 V by the reset switch during reset. Figures of the sign-off run of `.ci/run` on a clean clone of commit 83bbbc3:

| corner | slope error (%) | INL (% of VDD) | RAMP at release (mV) | settle (ns) | RAMP - RAMP_IN (mV) | current (uA) |
|---|---|---|---|---|---|---|
| tt_1v0 | -0.0069 | 0.13 | 12.8 | 675 | 0.12 | 3.94 |
| tt_1v2 | -0.0074 | 0.03 | 9.7 | 720 | -0.04 | 4.22 |
| ss_1v0 | -0.0071 | 0.08 | 13.4 | 694 | 0.20 | 3.77 |
| ss_1v2 | -0.0072 | 0.01 | 10.0 | 741 | 0.02 | 4.05 |
| ff_1v0 | -0.0072 | 0.16 | 12.3 | 659 | 0.05 | 4.12 |
| ff_1v2 | -0.0078 | 0.03 | 9.4 | 702 | -0.10 | 4.41 |
| ss_1v0_m40c_low | -0.0081 | 0.005 | 11.8 | 704 | 0.33 | 3.43 |
| ss_1v2_85c_high | -0.0067 | 0.06 | 12.6 | 787 | -0.11 | 4.23 |
| ff_1v0_85c | -0.0037 | 1.14 | 15.3 | 613 | 0.01 | 4.33 |
| ss_1v2_m40c (cap-high) | -0.0079 | 0.003 | 10.2 | 861 | 0.08 | 3.76 |

Settle is the time from the start of the fall until RAMP stays within 1 mV of its level at the moment RST falls. Rows: buffer_slope (within 1 % at every corner), buffer_settle (1000 ns, RST falls 1 us after the fall starts), buffer_current (6 uA at tt 1.2 V). The INL misses the stretch row ramp_linearity at ff 1.0 V 85 C, where the native pair leaves saturation near 0.9 VDD; it is listed in `signoff/pending`.

Mismatch (40 samples, rows buffer_slope_mismatch and buffer_offset_sigma):

| corner | slope error, worst samples (%) | offset sigma (mV) | settle (ns) |
|---|---|---|---|
| tt_1v0 | -0.366 and +0.286 | 11.3 | 528 to 743 |
| ss_1v0 | -0.364 and +0.272 | 11.3 | 550 to 761 |
| ss_1v0_m40c_low | -0.403 and +0.282 | 11.1 | 530 to 768 |

The offset shifts both pulses of a sample alike, and RAMP's low level at release shortens the base pulse (review B1); the pulse bench prints both.

## Stability

`benches/ramp_step.sp` steps RAMP_IN by 10 mV at 0.1, 0.3, 0.53, 0.7 and 0.9 VDD with the ramp load and reports the overshoot and the swings across the final value plus and minus 1 mV (row buffer_overshoot, 20 %):

| corner | overshoot at 0.1 / 0.3 / 0.53 / 0.7 / 0.9 VDD (%) | swings |
|---|---|---|
| ss_1v0 | 0 / 0.5 / 1.8 / 3.5 / 0 | 0 |
| ss_1v0_m40c_low | 0.2 / 4.9 / 8.8 / 11.5 / 12.4 | 3 at 0.7 VDD, 1 at 0.9 VDD |
| ff_1v2 | 0.02 / 1.1 / 2.8 / 3.9 / 0 | 0 |

The overshoot does not show the loop's gain margin, which is small. Some mismatch samples oscillate at ss 1.2 V -40 C with cap-high, and the AC loop break is not built (`signoff/pending`).

## Attempts

| attempt | tail / Cc | settle at ss 1.2 V -40 C cap-high | worst overshoot | outcome |
|---|---|---|---|---|
| 1 | 0.5 uA / 200 fF | unsettled: RAMP 1.65 mV above its low level at release | 0.16 % | settle row missed |
| 2 | 0.6 uA / 200 fF | 861 ns | 12.4 % (3 swings) at ss 1.0 V -40 C | kept |
| 3 | 0.6 uA / 240 fF | unsettled | 7.9 % | settle row missed |
| 4 | 0.6 uA / 220 fF | unsettled: 1.24 mV above its low level at release | 9.9 % | settle row missed |

The fall is set by the slew (tail over Cc) and by a slow approach to the low level once the buffer leaves regulation near 0 V; the wider tail shortens both. A larger Cc damps the small-step response but brings the slow corner's fall past RST. Attempt 2 holds the slope at every corner and in every sample, settles 139 ns before RST falls at the slowest crossing, and keeps the overshoot at 12.4 % or less.

## Reset through the buffer

The reset bench now drives RAMP through the extracted buffer from a RAMP_IN that falls in 100 ns, so RAMP falls at the buffer's own slew. SENSE is within 0.1 mV of VSS when RST falls at every corner and crossing (row reset_release, commit 83bbbc3): -0.003 to -0.021 mV, the last at ss 1.2 V -40 C with cap-high.

## Predicted against measured

`make check-buffer` (`lakesizer buffer`) predicts the operating point from the tables at RAMP_IN = 0.52 VDD with the loop closed, at the ten sign-off corners: every device's current from its role, its VGS, signed threshold and VGS minus threshold, and the nodes VBP, VBC, TAIL, FA, FB, CA and CB solved in closed form. It holds them against an ngspice `.op` of the schematic with the spec's tolerances, checks the headroom (|VDS| less ngspice's VDSAT) at 0.1, 0.52 and 0.9 VDD, and predicts the slew as the tail current over CC and the fall to within 1 mV, against a short transient at ss 1.0 V and ss 1.2 V -40 C. Figures of `lakesizer buffer -jobs 4` on the sizes of commit 83bbbc3, which the next commit does not change:

| figure | result |
|---|---|
| nodes | within 32 mV of the `.op` at every corner (VBC at ss_1v0_m40c_low the worst), tolerance 50 mV |
| currents | within the ratio of 1.25 except the fold at ss_1v0_m40c_low (0.45 against 0.60 uA, listed) |
| pMOS thresholds | 30 to 41 mV less negative in ngspice than in the table at every corner, listed: the units are 1.41 to 4.12 um wide against the table's 10 um |
| headroom at 0.52 VDD | every device saturated at every corner, least margin 104 mV (MP2, ss_1v0_m40c_low) |
| headroom at 0.1 VDD | the driver MN5 from -20 to +42 mV, printed and not gated |
| headroom at 0.9 VDD | the pair out of saturation except at -40 C, printed and not gated |
| slew | 3.00 V/us predicted, 2.85 and 2.82 V/us measured |
| fall to 1 mV | 427 and 476 ns predicted, 616 and 712 ns measured (ratio 1.44 and 1.495, limit 1.5) |

The predicted fall has no term for the slow approach once RAMP_IN is at 0 V, where the buffer leaves regulation, so it runs short of the measurement by nearly the limit. The misses are listed in `signoff/pending` under `lakesizer:buffer:`, and `make check-buffer` fails on any other miss or on a listed row that no longer misses.
