# Reach study, part 1: the plain StrongARM

The comparator is a plain NMOS-input StrongARM (see the note "StrongARM comparator"). Once sized for offset, it missed two binding rows by wide margins: 914 ps of delay at ss_1v08_m40 against 350 ps, and 482 fJ at ff_1v32_125 against 150 fJ. This part of the study asks how far sizing alone can take this topology, with the layout and its extraction in the loop. A second input path and a latch with more headroom are the subject of part 2.

The answer is that neither row can be met by the plain StrongARM while its offset is held. The phase model puts the least energy with the offset held at 338 fJ even with no wiring at all. With today's floorplan it finds no point within 150 fJ. The sweep's best point that keeps every row the sizing code's point meets, the trip point of the extracted block included, gives 927 ps and 462 fJ. We adopted it. Points that gave up the trip point reached 864 ps and 422 fJ.

## Phase model

`yamp.sizing.phases` splits one decision into four phases. The inputs are the device data that `make sizes` takes from the kit's models (`yamp.sizing.devices`, per um of width at L = 0.13 um), the sizes, and the wiring capacitance of each node.

| phase | model |
| --- | --- |
| tail turn-on | the clock's edge up to the tail's threshold, then the tail node falling from about a threshold under the common mode at the pair's current |
| P and Q fall by a latch NMOS threshold | C_P · Vthn / I_in |
| outputs fall by a latch PMOS threshold | C_out · \|Vthp\| / I_in |
| regeneration | τ · ln((VDD/2) / v0), with τ = C_out / (gm_n + gm_p) and v0 = G · 1 mV |

Here I_in is one input device's current where the pair meets the tail. The input device follows an exponential of slope gm/Id about its operating point, and the tail acts as a resistor with the VDS/Id of its own operating point. G is the sizing code's gain, (gm/Id)_in · (Vthn + |Vthp|). The latch's gm and the capacitances per um come from the operating points at VDD/2.

C_P is the drains on P (input device, latch NMOS source, reset switch) plus the wiring. C_out is the drains on an output, the gates of the other side's latch devices, the 5 fF load and the wiring. The tail node holds the input devices' sources with half their gate capacitance, the tail's drain, and its wiring.

The energy of one decision at ff_1v32_125 and 1.0 V common mode is the charge that VDD restores, plus the clock's load.

| part | model |
| --- | --- |
| P and Q | 2 · C_P · VDD² (both fall to ground) |
| outputs | C_out · (VDD + \|Vthp\|) · VDD (one falls to ground, the other dips by about a PMOS threshold) |
| tail node | C_tail · (Vcm − Vth,in) · VDD (in reset the input devices pull it up to about a threshold under the common mode) |
| clock | (C_gates + C_wiring) · VDD² of the tail and reset gates |

The values per um at the two corners come from `make sizes` on this study's commit:

| at | ss_1v08_m40 | ff_1v32_125 |
| --- | --- | --- |
| Vthn, \|Vthp\| (V) | 0.520, 0.521 | 0.351, 0.281 |
| input device at VGS = 0.6 V: Id/W (uA/um), gm/Id (1/V) | 6.44, 16.1 | 50.7, 6.5 |
| latch NMOS at VDD/2: gm/W (uS/um) | 46.7 | 407 |
| latch PMOS at VDD/2: gm/W (uS/um) | 26.9 | 224 |
| input device Cdd, Cgg (fF/um) | 0.96, 1.54 | 0.95, 1.66 |
| latch NMOS Cdd, Cgg (fF/um) | 0.96, 1.44 | 0.96, 1.70 |

### Against a simulation

`tests/test_sizing_phases.py` runs one +1 mV decision of the extracted block at ss_1v08_m40 and 0.6 V (bench `tests/cases/phases/phases.sp`). It reads the times at which P falls by Vthn, the lower output falls by |Vthp|, and |outp − outn| reaches VDD/2, and it runs the same decision at ff_1v32_125 and 1.0 V for the energy. The test ran on three layouts during the study. The first was the sizing code's (commit 18d0912, wiring extracted as 20.7 fF on P, 14.0 fF on each output, 21.3 fF on the tail node and 21.3 fF on clk). There the model gave 94.6 fJ of clock energy against the simulation's 104.2 fJ. The second was sweep point m02 (input 3.0 um x 6, see below), in a `make test` run while m02 was adopted. The third was the adopted point, after its `make test` run.

| phase | sizing code: model | simulation | m02: model | simulation | adopted: model | simulation |
| --- | --- | --- | --- | --- | --- | --- |
| clock to P fallen by Vthn (ps) | 267.6 | 204.8 | 272.6 | 227.8 | 274.3 | 209.2 |
| outputs fall by \|Vthp\| (ps) | 199.0 | 301.8 | 161.6 | 338.9 | 208.6 | 313.0 |
| regeneration to VDD/2 (ps) | 345.9 | 411.4 | 373.7 | 269.7 | 343.0 | 420.6 |
| delay (ps) | 812.5 | 917.9 | 807.9 | 836.4 | 826.0 | 942.9 |
| energy at ff_1v32_125 (fJ) | 538.2 | 479.7 | 505.6 | 417.2 | 515.6 | 468.5 |

The test holds the first phase within a factor of 2 of the simulation, and the delay and the energy within 25%. The model reads the delay 3% to 12% short and the energy 10% to 21% high. On m02 the outputs' phase came out at 0.48 of the simulation's and regeneration at 1.39. The two overlap in the block, since the NMOS latch already regenerates while the outputs fall, and their sum held within 12%. The test holds those two phases within a factor of 2 as well, which the adopted layout meets. A model that discharged P with the outputs in their phase read the delay 15% and 26% long on the two layouts, so it was not taken, because a bound must not read long. Its tail part can also be checked against the decide bench, where the energy at ff_1v32_125 rose by 149 fJ per volt of common mode (make test on 53fefdc, 400 fJ at 0.45 V and 482 fJ at 1.0 V). The model's tail term gives 189 fJ/V.

The model has no phase for the losing output's recovery through the PMOS latch, and no reset phase. In the sweep, points with 0.5 um latch PMOS fingers or 0.5 um resets failed at ss_1v08_m40 where the model saw nothing wrong. Their delay cycles did not resolve within the evaluation, memory decisions went wrong, and decisions from 0.6 V up went the wrong way after −1 mV.

### What the model allows

`python3 -m yamp.sizing.phases search` evaluates every combination of its grid (69,120 points, with the reset switches from 0.5 um). Each group takes 3 to 24 choices of finger and unit count. `--no-wiring` drops the wiring to give a bound. "Offset held" means a predicted offset sigma of at most 3.5 mV at all three sizing corners.

| | least energy at ff_1v32_125 | least delay at ss_1v08_m40 | least delay within 150 fJ |
| --- | --- | --- | --- |
| offset held, today's wiring | 495 fJ (1016 ps) | 593 ps (839 fJ) | none |
| offset held, no wiring | 338 fJ (711 ps) | 443 ps (610 fJ) | none |
| offset free, no wiring | 96 fJ (918 ps, 8.4 mV) | 443 ps (610 fJ) | 663 ps (149 fJ, 5.95 mV) |

By the model, regeneration is the slowest phase at every point in the table except the least-energy point with the offset free, where the outputs' phase is. In the block the outputs' fall and regeneration overlap, and the simulation put the larger share in either of the two (previous table). So the least delay reachable within 150 fJ is 663 ps, set by the latch at about one threshold of overdrive, and only with the offset given up (5.95 mV sigma) and no wiring at all. With the offset held, no point comes within 150 fJ. The model read the energy up to 21% high, and 338 fJ less 21% is still 279 fJ.

The reason can be seen from the input pair alone. The offset relation needs about 20 um a side before the latch is counted (3.5 mV at ff_1v32_125 with four units). At ff_1v32_125 and 1.0 V, its drains on P and Q cost 2 · 0.95 fF/um · 20 um · 1.32² V² = 66 fJ. Its sources and half its gates on the tail node cost (0.95 + 0.83) fF/um · 40 um · 0.65 V · 1.32 V = 61 fJ. That leaves 23 fJ for the latch, the 5 fF loads (11 fJ alone) and the clock.

At ss_1v08_m40 the latch works at VGS = VDD/2 = 0.54 V, about one threshold. The NMOS alone gives τ ≥ (0.96 + 1.44) fF/um / 46.7 uS/um = 51 ps, whatever its width. From v0 = 16.8 mV, regeneration needs ln(540/16.8) = 3.5 time constants, which is at least 178 ps. P falling by Vthn at the input device's own drain capacitance takes at least 0.96 fF · 0.52 V / 6.44 uA = 78 ps. That is 256 ps before any load, wiring or PMOS, and 94 ps short of the limit for the output phase, the loads and the wiring together.

## Sweep with the layout in the loop

`make reach` runs `yamp.sizing.sweep`. It starts from the points of `designs/strongarm/reach_points.toml`, which `make reach-points` writes from the model:

- 24 points spread evenly in energy along the model's front with the offset held (m00 to m23),
- 6 points of the front with the offset free (f00 to f05),
- the first layout's sizes (first_cut) and the sizing code's sizes (sizing).

For these candidates the model took the wiring of the sizing code's layout, and the reset switches from 0.8 um, because of the failures above. Each point is written as sizes, schematic, netlist and layout in a run folder of its own. It is extracted with `signoff extract`, and the decide bench runs on the extracted netlist at tt, ss_1v08_m40 and ff_1v32_125, each run on one thread. After the first round, each round runs the one-step neighbours of the best point so far: one group at a time, the next finger up and down its ladder, and the other unit count at about the same width. The sweep stops after a count of rounds, or once a round brings nothing new.

A point keeps the rows that the sizing code's point meets when:

- its predicted offset sigma is at most 3.5 mV,
- its area is at most 400 um²,
- it has no wrong memory decision at the three corners,
- it has no wrong decision from 0.6 V common mode up at the three corners,
- its trip point with mismatch off is within ±0.2 mV at no fewer than 7 of the 9 points (tt, ss_1v08_m40 and ff_1v32_125 at 0.45, 0.6 and 1.0 V), as at the sizing code's point. This is measured with the offset bench only on a point that keeps the other rows.

The best point is the one of least score max(delay / 350 ps, energy / 150 fJ) among the points that keep those rows.

The run on this study's commit (`python3 -m yamp.sizing.sweep optimise --points designs/strongarm/reach_points.toml --out build/reach --jobs 7 --rounds 12`, 2026-12-20, 7 workers on 8 cores) ran the 32 points and six rounds of 13 or 14 neighbours, 112 points in all. After the seventh round every neighbour of the best point had been run, so the sweep stopped there. It was run as five rounds first and then resumed to twelve, which reuses every finished point. Every point built, extracted and simulated. The front in delay at ss_1v08_m40 and energy at ff_1v32_125 is:

| point | tail | input | latch N | latch P | resets P/Q, out | ss delay (ps) | ff energy (fJ) | sigma (mV) | area (um²) | trip points met | misses a kept row |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f00 | 0.8x2 | 1.0x2 | 0.5x2 | 0.5x2 | 0.8, 0.8 | unresolved | 198.3 | 8.41 | 242.6 | not measured | offset, memory, decisions |
| m02 | 0.8x4 | 3.0x6 | 1.5x2 | 0.8x2 | 0.8, 0.8 | 864.1 | 422.3 | 3.48 | 390.6 | 2 of 9 | trip point |
| f05 | 2.4x4 | 2.5x6 | 1.5x2 | 0.5x2 | 0.8, 0.8 | 834.4 | 442.1 | 3.80 | 390.6 | not measured | offset |
| m06 | 1.6x4 | 3.0x6 | 1.5x2 | 0.8x2 | 0.8, 0.8 | 761.8 | 457.2 | 3.48 | 402.9 | not measured | area |
| m07 | 1.6x4 | 3.0x6 | 1.5x2 | 1.2x2 | 0.8, 0.8 | 757.6 | 467.1 | 3.40 | 415.2 | not measured | area |
| m08 | 2.4x4 | 3.0x6 | 1.5x2 | 0.8x2 | 0.8, 0.8 | 731.5 | 485.3 | 3.48 | 415.2 | not measured | area |

Sizes are finger width in um times units, and each unit is two fingers. Every point of the front misses a kept row. No point reaches 150 fJ. The least energy of any point is 198 fJ (f00, with 1 um input fingers), and that point has a predicted offset sigma of 8.4 mV, an area of 242.6 um², and both of its 0.45 V decisions at ss_1v08_m40 unresolved. At the fast end the area row binds, since a longer tail finger makes the tail row taller.

The trip point decides the choice. Of the 51 points that kept the other rows, 24 kept it. All 24 have the sizing code's four input units a side and 2.0 or 2.4 um latch NMOS fingers, but 16 other points with four input units and 2.0 um latch NMOS fingers did not, where a change of the tail, the latch PMOS or a reset moved the trip point by one to three search steps. m02 and its neighbours draw the input pair as six units a side. Their extracted wiring loads P and Q unequally (for instance 635 aF from inn to P against 560 aF from inp to Q), and the trip point moved to −0.54 mV at tt and 1.0 V and −0.44 mV at ff_1v32_125 and 0.6 V. A layout that adds half a millivolt of systematic offset does not count as matched, so m02 was not adopted.

The first round's best point was the sizing code's own, and each round then moved one group. The tail went from 2.4 to 2.0 um, which saved 7.9 fJ at ff_1v32_125 and cost 28.5 ps at ss_1v08_m40. The score accepts that, since the energy is the further over its limit. The reset of P and Q then went to 0.8 um, the reset of the outputs to 0.8 um, and the reset of P and Q to 0.6 and 0.5 um, each saving 1.4 to 4.6 fJ and 2 to 7 ps. No neighbour of that point scored better.

Two earlier runs of the same sweep are not in the repository. The first let the candidates take 0.5 um resets; its points with 0.5 um output resets or 0.5 um latch PMOS fingers mostly went wrong at ss_1v08_m40, which is the reason for the 0.8 um floor. The second had no trip point row and adopted m02, and signoff's run of `make test` on m02 gave 864.12 ps and 422.34 fJ at 21 corners, with the offset rows met (3.03 mV sigma at ff_1v32_125) and the trip point within ±0.2 mV at only 2 of its 9 points.

## Record

Every figure below is from the final sweep run above (`python3 -m yamp.sizing.sweep report` on its `build/reach/records.jsonl`), on the extracted netlist at three corners. The offset sigma is the sizing relations' prediction, the largest of the three corners. A decision that does not reach |outp − outn| = VDD/2 within the evaluation counts as wrong.

| sizes | ss_1v08_m40 delay (ps) | ff_1v32_125 energy (fJ) | offset sigma (mV) | area (um²) | wrong at 0.45 V, ss / tt / ff | wrong at 1.0 V, ss / tt / ff | trip points met |
| --- | --- | --- | --- | --- | --- | --- | --- |
| first cut (tail 2.0x2, input 2.5x4, latch 1.0x2 and 1.0x2, resets 1.0) | unresolved | 364.1 | 4.28 | 310.9 | 2 / 2 / 0 | 0 / 0 / 0 | not measured |
| sizing code (tail 2.4x2, input 3.85x4, latch 2.0x2 and 1.2x2, resets 1.0) | 914.5 | 482.0 | 3.50 | 385.5 | 2 / 2 / 0 | 0 / 0 / 0 | 7 of 9 |
| best point (tail 2.0x2, input 3.85x4, latch 2.0x2 and 1.2x2, resets 0.5 on P and Q, 0.8 on the outputs) | 927.1 | 462.4 | 3.50 | 380.5 | 2 / 2 / 0 | 0 / 0 / 0 | 7 of 9 |
| m02, without the trip point (tail 0.8x4, input 3.0x6, latch 1.5x2 and 0.8x2, resets 0.8) | 864.1 | 422.3 | 3.48 | 390.6 | 2 / 1 / 0 | 0 / 0 / 0 | 2 of 9 |

The first cut drawn with today's generator also got its memory decisions wrong at ss_1v08_m40.

This is the first recorded attempt at the delay, energy and decisions rows. The pending list names it with the best figure.

## Adopted point

`make reach` writes the best point to `designs/strongarm/reach_point.toml`, and `make sizes` sizes the block from it. The sizing code still predicts the offset there and refuses a point over 3.5 mV. The schematic, netlist and layout are built from those sizes. The least-width search of the sizing code remains as the sizing anchor of the sweep. The full run of the adopted block over every corner is in the note "StrongARM comparator".

## Conclusions

- Energy is out of reach for the plain StrongARM with its offset held at L = 0.13 um. The input pair that the offset needs costs most of the 150 fJ by itself at ff_1v32_125 and 1.0 V. Longer input devices, which trade drain capacitance for gate area, were not part of this study, because the device data holds L = 0.13 um only.
- The delay at ss_1v08_m40 is set by the latch, with about one threshold of overdrive. The fastest point of the sweep reached 732 ps at 415 um², over the area limit.
- With the trip point held, sizing alone moved the energy by 4%, and the delay went 13 ps the other way. Giving up the trip point (m02) would have bought 7% of delay and 9% of energy over the adopted point, and left both rows more than 2.4 times over their limits.
- The 0.45 V decisions at ss_1v08_m40 resolved at no point of the sweep, as design review R4 predicts for an NMOS pair.
- The wiring is about a third of P's capacitance. P carries 13 to 23 fF of wiring across the sweep's points, of which up to 10 fF couples to the tail node. Even with no wiring the model finds no point within 150 fJ.
