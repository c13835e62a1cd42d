# Reach study, part 1: the plain StrongARM

In this part the comparator was a plain NMOS-input StrongARM. Once sized for offset, it missed two binding rows by wide margins: 914 ps of delay at ss_1v08_m40 against 350 ps, and 482 fJ at ff_1v32_125 against 150 fJ. This part of the study asks how far sizing alone can take this topology, with the layout and its extraction in the loop. A second input path and a latch with more headroom are the subject of part 2.

The answer is that neither row can be met by the plain StrongARM while its offset is held. The phase model puts the least energy with the offset held at 338 fJ even with no wiring at all. With today's floorplan it finds no point within 150 fJ. The sweep's best point that keeps every row the sizing code's point meets, the trip point of the extracted block included, gives 927 ps and 462 fJ. We adopted it. Points that gave up the trip point reached 864 ps and 422 fJ.

## Phase model

`designs.strongarm.sizing.phases` splits one decision into four phases. The inputs are the device data that `make sizes` takes from the kit's models (`yamp.sizing.devices`, per um of width at L = 0.13 um), the sizes, and the wiring capacitance of each node.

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

`python3 -m designs.strongarm.sizing.phases search` evaluates every combination of its grid (69,120 points, with the reset switches from 0.5 um). Each group takes 3 to 24 choices of finger and unit count. `--no-wiring` drops the wiring to give a bound. "Offset held" means a predicted offset sigma of at most 3.5 mV at all three sizing corners.

| | least energy at ff_1v32_125 | least delay at ss_1v08_m40 | least delay within 150 fJ |
| --- | --- | --- | --- |
| offset held, today's wiring | 495 fJ (1016 ps) | 593 ps (839 fJ) | none |
| offset held, no wiring | 338 fJ (711 ps) | 443 ps (610 fJ) | none |
| offset free, no wiring | 96 fJ (918 ps, 8.4 mV) | 443 ps (610 fJ) | 663 ps (149 fJ, 5.95 mV) |

By the model, regeneration is the slowest phase at every point in the table except the least-energy point with the offset free, where the outputs' phase is. In the block the outputs' fall and regeneration overlap, and the simulation put the larger share in either of the two (previous table). So the least delay reachable within 150 fJ is 663 ps, set by the latch at about one threshold of overdrive, and only with the offset given up (5.95 mV sigma) and no wiring at all. With the offset held, no point comes within 150 fJ. The model read the energy up to 21% high, and 338 fJ less 21% is still 279 fJ.

The reason can be seen from the input pair alone. The offset relation needs about 20 um a side before the latch is counted (3.5 mV at ff_1v32_125 with four units). At ff_1v32_125 and 1.0 V, its drains on P and Q cost 2 · 0.95 fF/um · 20 um · 1.32² V² = 66 fJ. Its sources and half its gates on the tail node cost (0.95 + 0.83) fF/um · 40 um · 0.65 V · 1.32 V = 61 fJ. That leaves 23 fJ for the latch, the 5 fF loads (11 fJ alone) and the clock.

At ss_1v08_m40 the latch works at VGS = VDD/2 = 0.54 V, about one threshold. The NMOS alone gives τ ≥ (0.96 + 1.44) fF/um / 46.7 uS/um = 51 ps, whatever its width. From v0 = 16.8 mV, regeneration needs ln(540/16.8) = 3.5 time constants, which is at least 178 ps. P falling by Vthn at the input device's own drain capacitance takes at least 0.96 fF · 0.52 V / 6.44 uA = 78 ps. That is 256 ps before any load, wiring or PMOS, and 94 ps short of the limit for the output phase, the loads and the wiring together.

## Sweep with the layout in the loop

`make reach` runs `designs.strongarm.sizing.sweep`. In this part it started from points that `make reach-points` wrote from the model (part 3 replaced both the target and those points):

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

The run on this study's commit (`python3 -m designs.strongarm.sizing.sweep optimise --points designs/strongarm/reach_points.toml --out build/reach --jobs 7 --rounds 12`, 2026-12-20, 7 workers on 8 cores) ran the 32 points and six rounds of 13 or 14 neighbours, 112 points in all. After the seventh round every neighbour of the best point had been run, so the sweep stopped there. It was run as five rounds first and then resumed to twelve, which reuses every finished point. Every point built, extracted and simulated. The front in delay at ss_1v08_m40 and energy at ff_1v32_125 is:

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

Every figure below is from the final sweep run above (`python3 -m designs.strongarm.sizing.sweep report` on its `build/reach/records.jsonl`), on the extracted netlist at three corners. The offset sigma is the sizing relations' prediction, the largest of the three corners. A decision that does not reach |outp − outn| = VDD/2 within the evaluation counts as wrong.

| sizes | ss_1v08_m40 delay (ps) | ff_1v32_125 energy (fJ) | offset sigma (mV) | area (um²) | wrong at 0.45 V, ss / tt / ff | wrong at 1.0 V, ss / tt / ff | trip points met |
| --- | --- | --- | --- | --- | --- | --- | --- |
| first cut (tail 2.0x2, input 2.5x4, latch 1.0x2 and 1.0x2, resets 1.0) | unresolved | 364.1 | 4.28 | 310.9 | 2 / 2 / 0 | 0 / 0 / 0 | not measured |
| sizing code (tail 2.4x2, input 3.85x4, latch 2.0x2 and 1.2x2, resets 1.0) | 914.5 | 482.0 | 3.50 | 385.5 | 2 / 2 / 0 | 0 / 0 / 0 | 7 of 9 |
| best point (tail 2.0x2, input 3.85x4, latch 2.0x2 and 1.2x2, resets 0.5 on P and Q, 0.8 on the outputs) | 927.1 | 462.4 | 3.50 | 380.5 | 2 / 2 / 0 | 0 / 0 / 0 | 7 of 9 |
| m02, without the trip point (tail 0.8x4, input 3.0x6, latch 1.5x2 and 0.8x2, resets 0.8) | 864.1 | 422.3 | 3.48 | 390.6 | 2 / 1 / 0 | 0 / 0 / 0 | 2 of 9 |

The first cut drawn with today's generator also got its memory decisions wrong at ss_1v08_m40.

This is the first recorded attempt at the delay, energy and decisions rows. The pending list names it with the best figure.

## Adopted point

`make reach` writes the best point to `designs/strongarm/reach_point.toml`, and `make sizes` sizes the block from it. In this part the sizing code refused a point whose predicted offset was over 3.5 mV. Part 3 holds that refusal on the measured sigma that the sweep writes into the point file. The schematic, netlist and layout are built from those sizes. The least-width search of the sizing code remains as the sizing anchor of the sweep. The full run of the adopted block over every corner is in the note "StrongARM comparator".

## Conclusions

- Energy is out of reach for the plain StrongARM with its offset held at L = 0.13 um. The input pair that the offset needs costs most of the 150 fJ by itself at ff_1v32_125 and 1.0 V. Longer input devices, which trade drain capacitance for gate area, were not part of this study, because the device data holds L = 0.13 um only.
- The delay at ss_1v08_m40 is set by the latch, with about one threshold of overdrive. The fastest point of the sweep reached 732 ps at 415 um², over the area limit.
- With the trip point held, sizing alone moved the energy by 4%, and the delay went 13 ps the other way. Giving up the trip point (m02) would have bought 7% of delay and 9% of energy over the adopted point, and left both rows more than 2.4 times over their limits.
- The 0.45 V decisions at ss_1v08_m40 resolved at no point of the sweep, as design review R4 predicts for an NMOS pair.
- The wiring is about a third of P's capacitance. P carries 13 to 23 fF of wiring across the sweep's points, of which up to 10 fF couples to the tail node. Even with no wiring the model finds no point within 150 fJ.

# Reach study, part 2: the comparator's topology

Part 1 showed that the plain StrongARM, sized for offset with its layout in the loop, misses delay, energy and the low common-mode decisions. Part 2 tries changes of topology at schematic level, every candidate on the same benches and corners, and picks the topology that part 3 lays out. We adopt the complementary StrongARM: the StrongARM latch with its input pair and latch NMOS at 0.26 um, and a PMOS pair, reset low by an in-block clkb inverter, that steers P and Q at the low common modes. With no wiring it is the only candidate that decides every ±1 mV input from 0.45 V to 1.0 V at ss_1v08_m40, ss_1v32_m40 and tt. The longer NMOS gates make the StrongARM 31% faster and 17% cheaper than part 1's point at schematic level, and the second path costs 110 fJ of that back. No candidate comes near the delay or the energy row, and with the wiring of its floorplan sketch the adopted candidate again misses the decisions at 0.45 to 0.55 V at ss_1v08_m40.

## Device data over gate length

`make sizes` now also measures lv NMOS and PMOS at gate lengths of 0.13, 0.18, 0.26, 0.40, 0.60 and 1.00 um at the three sizing corners, at the input's bias (|VGS| = 0.6 V, |VDS| = VDD/2), with the per-instance sensitivities to L and W. At ss_1v08_m40 (`python3 -m yamp.sizing.devices`, 2026-12-20):

| L (um) | NMOS Vth (V) | NMOS Id/W (uA/um) | NMOS gm/Id (1/V) | NMOS Cgg, Cdd (fF/um) | PMOS Vth (V) | PMOS Id/W (uA/um) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.13 | 0.520 | 6.44 | 16.1 | 1.54, 0.96 | 0.522 | 3.68 |
| 0.18 | 0.475 | 12.94 | 12.7 | 1.94, 0.97 | 0.484 | 4.16 |
| 0.26 | 0.429 | 19.43 | 10.3 | 2.60, 0.97 | 0.461 | 3.95 |
| 0.40 | 0.390 | 21.81 | 8.9 | 3.74, 0.97 | 0.445 | 3.28 |
| 0.60 | 0.363 | 20.09 | 8.1 | 5.35, 0.97 | 0.436 | 2.53 |
| 1.00 | 0.338 | 15.72 | 7.4 | 8.57, 0.98 | 0.428 | 1.69 |

The lv NMOS threshold falls by 0.18 V from 0.13 um to 1 um at the cold slow corner, so a 0.26 to 0.40 um device carries three times the current per um of a 0.13 um one at 0.6 V, with the same drain capacitance per um. At tt and ff_1v32_125 the same threshold falls by 0.2 V as well, while the current per um peaks near 0.26 um and 0.18 um. This is the largest lever the study found. It reverses part 1's premise that a longer gate buys matching at the cost of speed: at ss_1v08_m40 a longer NMOS is faster.

The offset relation of the sizing code takes the input pair's gate length and reads its operating point from this ladder (`designs.strongarm.sizing.strongarm`).

We ran the offset relation's terms down on part 1's adopted point (`python3 designs/strongarm/study/offset_probe.py`, 2026-12-20), which the relation puts at 3.50 mV at ff_1v32_125 while the extracted block measured 2.32 mV over the test's 24 samples and 2.88 mV over signoff's 40. Over seeds 1 to 100 the extracted block gives 3.09 mV, and its four blocks of 24 seeds give 2.32, 3.60, 2.92 and 3.04 mV, so the test's 24 seeds are the lowest block. On the schematic with one kind of mismatch at a time (100 seeds):

| mismatch in | block, simulated (mV) | relation (mV) |
| --- | --- | --- |
| every device | 3.28 | 3.50 |
| the input pair only | 2.98 | 2.85 |
| both latch pairs only | 1.27 | 2.03 (after the gain) |
| the tail and resets only | 0.15 | not counted |

The input pair alone, biased as in the block (its source at 0.127 V when P has fallen by a threshold, gm/Id 8.96 against the operating point's 6.52), gives 2.95 mV, of which the threshold term is 2.87 mV and the per-instance L and W terms 0.84 mV. The term that reads high is the latch's, divided by a gain of 4.12 in the relation where the NMOS latch sees about 5.0 and the PMOS latch about 10.4, because the NMOS latch already regenerates before the PMOS pair acts. At tt and ss_1v08_m40 the relation reads low instead (3.22 and 3.16 mV simulated against 2.77 and 2.78 mV), partly because the fitted threshold coefficient at tt (3.46 mV um) is 11% under the kit's 3.9 mV um. Since the relation's error changes sign across the corners and its largest part depends on the block's own bias, the relation stays as the sizing's guard and ranking estimate, and the offset of a candidate is its simulated spread, as in this study's runs. `yamp:miss:offset_prediction` stays listed.

## Candidates

Every candidate keeps the block's ports and contract (both outputs high in reset, outp stays high when inp > inn), so the decide and offset benches run unchanged. The netlists are written by `designs.strongarm.study.netlists`, one instance a finger as the extraction sees it, and the clkb inverter and any capacitor are kit devices inside the block, whose energy is drawn from vdd.

| candidate | circuit |
| --- | --- |
| sa | part 1's StrongARM |
| sa, longer gates | the same, with the input pair (and in sa_long the latch NMOS) at 0.18 to 0.40 um |
| sa_comp | the StrongARM plus a clkb inverter, a PMOS tail on clkb, a PMOS pair whose drains X and Y are reset low on clkb, and NMOS assists from P and Q to vss on Y and X |
| dt | double tail: an integrating first stage (fp, fn reset high on clk), a second stage on a PMOS tail on clkb whose outputs op and on are held low through fp and fn, and output inverters inside the block |
| dt_db | the double tail whose first-stage tail charges a 40 um2 PMOS capacitor that an NMOS on clkb empties in reset |

A double tail with the complementary pair (dt_comp) was not simulated, because the plain double tail already failed the upper common modes at ss_1v08_m40, which a second path for the low ones can't mend.

## Hand bounds

`python3 -m designs.strongarm.study.bounds --data build/sizing/devices.json` gives each candidate width-independent floors of the delay at ss_1v08_m40 (at 0.45 V, at the weakest point (VDD + Vthn − |Vthp|)/2 where two paths share the range, and at 0.6 V), and the least energy at ff_1v32_125 and 1.0 V that the offset forces with no wiring.

| candidate | input L (um) | pair W (um) | delay at 0.45 V (ps) | at the weakest point (ps) | at 0.6 V (ps) | at 1.0 V (ps) | binds at 0.6 V | energy (fJ) | binds | misses | decision |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sa | 0.13 | 19.15 (NMOS pair) | 681 | 254 (0.539 V) | 170 | 120 | regeneration (NMOS pair) | 115.8 | P and Q | none | simulate |
| sa_long | 1.00 | 2.49 (NMOS pair) | 207 | 208 (0.448 V) | 148 | 122 | regeneration (NMOS pair) | 40.6 | tail node | none | simulate |
| sa_comp | 0.13 | 7.08 (PMOS pair) | 41 | 184 (0.539 V) | 170 | 120 | regeneration (NMOS pair) | 17.4 | loads | none | simulate |
| dt | 0.13 | 19.15 (NMOS pair) | 605 | 145 (0.539 V) | 54 | 0 | fp falls under Vthn (NMOS pair) | 122.4 | fp and fn | none | simulate |
| dt_comp | 0.13 | 7.08 (PMOS pair) | 41 | 145 (0.539 V) | 54 | 0 | fp falls under Vthn (NMOS pair) | 20.8 | loads | none | simulate |
| dt_db (C = 110 fF) | 0.13 | 19.15 (NMOS pair) | 3913 | 935 (0.539 V) | 350 | 1 | fp falls under Vthn (NMOS pair) | 105.4 | fp and fn into the capacitor | decisions at 0.45 V | simulate |
| pmos_sa | 0.13 | 7.08 (PMOS pair) | 162 | 305 (0.539 V) | 635 | 438257 | P and Q rise by \|Vthp\| (PMOS pair) | 14.3 | loads | delay, decisions at 1.00 V | out (design review R13) |
| sa_dbtail (C = 122 fF) | 0.13 | 19.15 (NMOS pair) | 2690 | 734 (0.539 V) | 350 | 121 | P and Q fall by Vthn (NMOS pair) | 99.4 | P and Q into the capacitor | decisions at 0.45 V | out (design review R15) |

A candidate is out when its delay floor misses the row by more than the model's known error and so does its energy or its decisions. Two are out, neither simulated. The PMOS-input StrongARM can't decide at 1.0 V at ss_1v08_m40 at any width (design review R13). The dynamic-bias tail on the StrongARM itself is out at part 1's P and Q, where no capacitor meets both corners (design review R15, `tests/test_study_bounds.py`). With the pair at its least width and no wiring, the floors let both dynamic-bias candidates through, because a large capacitor then costs no more than the charge of P and Q, so the double tail's was simulated.

These floors read far short of the simulations (54 to 170 ps at 0.6 V against 490 to 810 ps simulated), since each phase is taken at its least over every width. The sized models, as in part 1, read closer.

### Sized models against simulation

Each simulated candidate has a sized model in `designs.strongarm.study.bounds`, held against one +1 mV decision of its netlist with no wiring (delay at ss_1v08_m40 and 0.6 V, energy at ff_1v32_125 and 1.0 V) by `tests/test_study_phases.py`, in part 1's bands. The sizes are those of the study's first run (`tests/cases/study_phases_points.toml`), from `python3 -m pytest -q tests/test_study_phases.py -s` on 2026-12-20. The ratio is model over simulation.

| phase | sa (input at 0.26 um) | sa_comp | dt |
| --- | --- | --- | --- |
| clock to P (fp) fallen by Vthn | 86.7 / 83.0 ps, 1.05 | 97.4 / 91.3 ps, 1.07 | 189.0 / 163.6 ps, 1.16 |
| outputs fall by \|Vthp\| (dt: op rises by Vthn) | 146.0 / 169.3 ps, 0.86 | 156.6 / 180.9 ps, 0.87 | 17.2 / 138.8 ps, 0.12 |
| regeneration to VDD/2 | 295.2 / 450.4 ps, 0.66 | 295.2 / 435.6 ps, 0.68 | 165.2 / 249.6 ps, 0.66 |
| output inverter | | | 4.9 / 44.1 ps, 0.11 |
| delay | 527.9 / 702.7 ps, 0.75 | 549.2 / 707.8 ps, 0.78 | 376.3 / 596.1 ps, 0.63 |
| energy | 272.9 / 345.9 fJ, 0.79 | 445.5 / 619.1 fJ, 0.72 | 416.2 / 507.3 fJ, 0.82 |

One fix came from the comparison. While the outputs fall by |Vthp|, the latch NMOS holds its source on P a threshold under its gate, so P falls with them, and the model now discharges P in that phase too. Part 1 had set this term aside because it read long on extracted layouts; on this study's records it reads between 0.95 and 1.15 of the simulation. Regeneration reads about a third short on every candidate. A run of the latch alone gave a time constant of 121 ps against the model's 75 ps, and the likely cause is the Miller effect of the cross-coupled gate-drain capacitance, which the device data does not hold. The double tail's model misses its second stage, whose op and on rise together while fp and fn fall and then wait at the latch's balance, and its output inverters, which switch on op's slew. sa_comp's energy reads 28% low, since during evaluation the pair's current runs through the latch while it regenerates. Those two comparisons are listed misses (`yamp:miss:study_model_dt`, `yamp:miss:study_model_sa_comp`). The models take the latch at 0.13 um only, so they do not cover sa_long or comp as adopted. The dynamic-bias double tail has no sized model. Its floors let it through, so it was simulated, and the simulation put it out.

## Wiring budget

Part 1's extraction gives 0.434 fF per um of routed track over P, Q, both outputs, the tail and clk: 110.6 fF on 254.8 um of Metal2 and Metal3, of which 85% couples to other signal nets (`python3 -m designs.strongarm.study.track`, 2026-12-20). By the kit's Magic extraction rules a lone minimum-width Metal2 wire has 0.073 fF/um, and in a Magic run of 20 um test wires one between two neighbours at the routing pitch had 0.44 fF/um, so the routed nets are mostly wires with neighbours.

Each candidate's floorplan sketch (`designs.strongarm.study.wiring`) stacks its groups in rows, a pair in two rows with a dummy at each end, and gives every switched node a run along each row it reaches and one trunk between its lowest and highest rows. On part 1's block the sketch's spans add to 328.6 um against 254.8 um of drawn track, so a span is scaled by that ratio, and the node's wiring is its track times 0.434 fF/um, placed as a capacitor to vss. Against part 1's extraction the sketch gives P 22.6 against 20.4 fF, an output 17.4 against 14.0 fF, the tail 13.5 against 21.1 fF and clk 17.1 against 20.9 fF. On part 1's sizes the sketch's wiring reads 983 ps and 586 fJ at schematic level, where the extracted block read 927 ps and 462 fJ, so the sketch reads the delay 6% long and the energy 27% high. Most of the extracted capacitance couples nets that move together, while the sketch hangs all of it on ground.

The energy row allows 150 fJ, 86 fF at full swing at 1.32 V. Every candidate's devices alone spend more than that with no wiring at all (350 to 640 fJ at ff_1v32_125, table below), so the split leaves no wiring on any node of any candidate, and no topology fits its devices and its wiring within the row. The budget that part 3 is held to therefore comes from the decisions row. The adopted candidate missed 0.45 to 0.55 V at ss_1v08_m40 with the sketch's wiring, and still missed 0.45 and 0.5 V with a quarter of it. With the sketch's wiring on one group of nodes at a time (the points comp_wired_outputs, comp_wired_pq, comp_wired_xy and comp_wired_clocks below), 17 fF on each output alone made it miss 0.5 V, 30 fF on P and Q alone 0.5 V, and 20 fF on X and Y alone 0.45 V with the memory pair there, while the full wiring of clk, clkb and the two tails cost no decision. The budget for part 3 is the quarter sketch, the least wiring run, and it is a ceiling rather than a margin:

| node | P, Q | X, Y | outp, outn | clk | clkb | tail | tp |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sketch (fF) | 30.3 | 20.5 | 17.4 | 22.4 | 11.2 | 13.6 | 11.8 |
| part 3 budget (fF) | 7.6 | 5.1 | 4.3 | 5.6 | 2.8 | 3.4 | 3.0 |

## Runs

`python3 -m designs.strongarm.study.run run --points designs/strongarm/study/points.toml --out build/study/final --jobs 6` (2026-12-20, 6 minutes on 6 of 8 cores) ran the 29 points of `designs/strongarm/study/points.toml`, each through the decide bench at ss_1v08_m40, ss_1v32_m40, tt and ff_1v32_125, and 40 offset samples (seeds 1 to 40, 0.6 V) at ff_1v32_125 and ss_1v08_m40 for three points with the sketch's wiring. Delay is at ss_1v08_m40 and 0.6 V, energy at ff_1v32_125. The wrong count covers the 24 decisions from 0.45 V to 1.0 V, and the memory count the memory pairs at 0.45, 0.6 and 1.0 V at all four corners.

| point | candidate | wiring | ss_1v08_m40 delay (ps) | ff_1v32_125 energy (fJ) | wrong at ss_1v08_m40 / ss_1v32_m40 / tt | memory wrong (four corners) | offset sigma ff / ss (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sa | sa | none | 779.9 | 421.2 | 6 / 4 / 0 | 4 | not run / not run |
| sa_wired | sa | sketch | 982.9 | 586.1 | 9 / 6 / 2 | 10 | 3.54 / 3.42 |
| sa_l18 | sa | none | 710.4 | 393.2 | 4 / 4 / 0 | 4 | not run / not run |
| sa_l18_wired | sa | sketch | 896.5 | 560.5 | 7 / 4 / 0 | 6 | not run / not run |
| sa_l26 | sa | none | 727.1 | 369.6 | 4 / 2 / 0 | 4 | not run / not run |
| sa_l26_wired | sa | sketch | 921.3 | 535.1 | 8 / 4 / 0 | 6 | not run / not run |
| sa_l40 | sa | none | 806.8 | 358.5 | 4 / 2 / 0 | 4 | not run / not run |
| sa_l40_wired | sa | sketch | unresolved | 530.0 | 12 / 4 / 2 | 10 | not run / not run |
| sa_l40_w16 | sa | none | 698.7 | 411.6 | 2 / 2 / 0 | 4 | not run / not run |
| sa_l40_w16_wired | sa | sketch | 866.8 | 582.1 | 9 / 4 / 0 | 6 | not run / not run |
| sa_long | sa | none | 541.0 | 349.5 | 2 / 2 / 0 | 4 | not run / not run |
| sa_long_wired | sa | sketch | 784.2 | 520.1 | 5 / 4 / 0 | 4 | 4.07 / 3.61 |
| comp | sa_comp | none | 544.7 | 459.7 | 0 / 0 / 0 | 0 | not run / not run |
| comp_wired | sa_comp | sketch | 793.8 | 767.4 | 6 / 0 / 0 | 2 | 3.99 / 3.61 |
| comp_wired25 | sa_comp | sketch x 0.25 | 608.4 | 525.3 | 4 / 0 / 0 | 2 | not run / not run |
| comp_wired_outputs | sa_comp | sketch on outp, outn | 753.4 | 526.7 | 2 / 0 / 0 | 0 | not run / not run |
| comp_wired_pq | sa_comp | sketch on P, Q | 624.0 | 550.7 | 2 / 0 / 0 | 0 | not run / not run |
| comp_wired_xy | sa_comp | sketch on X, Y | 544.6 | 523.3 | 2 / 0 / 0 | 2 | not run / not run |
| comp_wired_clocks | sa_comp | sketch on clk, clkb, tail, tp | 548.0 | 544.9 | 0 / 0 / 0 | 0 | not run / not run |
| comp_mid | sa_comp | none | 544.9 | 502.3 | 0 / 0 / 0 | 0 | not run / not run |
| comp_mid_wired | sa_comp | sketch | 793.9 | 820.7 | 6 / 0 / 0 | 2 | not run / not run |
| comp_strong | sa_comp | none | 549.1 | 633.3 | 0 / 0 / 0 | 0 | not run / not run |
| comp_strong_wired | sa_comp | sketch | 793.3 | 986.1 | 5 / 0 / 0 | 2 | not run / not run |
| dt | dt | none | 597.8 | 521.8 | 14 / 2 / 0 | 6 | not run / not run |
| dt_wired | dt | sketch | unresolved | 829.8 | 23 / 3 / 1 | 12 | not run / not run |
| dt_long | dt | none | 560.5 | 527.9 | 10 / 0 / 0 | 2 | not run / not run |
| dt_long_wired | dt | sketch | unresolved | 858.8 | 23 / 2 / 1 | 10 | not run / not run |
| dt_db | dt_db | none | 489.3 | 636.5 | 12 / 4 / 0 | 6 | not run / not run |
| dt_db_wired | dt_db | sketch | 916.2 | 1253.6 | 20 / 8 / 4 | 12 | not run / not run |

The figures that set the choice:

- Longer NMOS gates: the input pair at 0.26 um at part 1's gate area saved 7% of delay and 12% of energy, and the latch NMOS at 0.26 um (sa_long) took the delay from 780 to 541 ps and the energy from 421 to 350 fJ against part 1's sizes at schematic level. At 0.40 um the input pair alone got slower (807 ps) at the same gate area, since its width fell to 10 um.
- The NMOS-only StrongARMs missed 0.45 V at ss_1v08_m40 and ss_1v32_m40 at every point, as design review R4 predicts at 0.13 um; longer gates narrowed the misses from 0.45 to 0.55 V down to 0.45 V. The probe of sa_l40 at 0.45 V shows why: P fell by Vthn at 343 ps, but the outputs fell by |Vthp| only at 998 ps, since the latch at 0.13 um still works at one threshold of overdrive.
- The complementary StrongARM decided all 24 inputs at the three corners with no wiring at every PMOS size tried, at 545 to 549 ps, and paid 110 to 285 fJ at ff_1v32_125 for its second path.
- The double tail was the fastest unwired (598 ps, 489 ps with the dynamic-bias stage) but missed the upper common modes at ss_1v08_m40 (0.75 to 1.0 V, and 0.8 to 1.0 V with its NMOS at 0.26 um). In a probe at 0.8 V, fp and fn fell in under 100 ps and together, and the second stage's latch sat at its trip point (0.527 V on a 1.08 V supply) for the rest of the evaluation. Where fp and fn do not fall (0.45 V), the release devices hold the outputs low against the second stage's PMOS tail for the whole evaluation, which cost 1142 fJ at ss_1v32_m40. The dynamic-bias stage, which stops fp and fn part of the way, keeps the release devices on longer and drew more, 637 fJ at ff_1v32_125 and 1151 fJ at ss_1v32_m40.

### Memory at the ends of the range

The memory pairs now run at 0.45 and 1.0 V as well as 0.6 V (design review R14). With no wiring the complementary candidates decided every memory pair right. Every NMOS-only candidate got the 0.45 V pair wrong wherever it missed 0.45 V, and with the sketch's wiring several got the 1.0 V pair wrong at ss_1v08_m40 too, where +1 mV right after −100 mV did not resolve within the evaluation. Signoff's memory_range row shows the same pair wrong on part 1's extracted block at ss_1v08_m40.

A copy of comp_strong whose second path's reset is narrowed to 0.15 um at 1.0 um length must fail memory at ss_1v08_m40. It does not. X and Y both rise to VDD in every evaluation at 0.45 V, so the weak reset leaves about 0.4 V on both, the same on each side, and the 100 mV decision before a 1 mV one leaves no trace in X and Y. The memory pairs therefore can't see a weak reset of this second path. What it does cost is energy (524 fJ at ss_1v08_m40 against 307 fJ on the same copy with its own reset, comp_strong). The case stays in `tests/test_study.py` as the listed miss `yamp:miss:narrowed_reset_memory`.

### Offset

| point | sigma at ff_1v32_125 (mV) | mean (mV) | sigma at ss_1v08_m40 (mV) | mean (mV) |
| --- | --- | --- | --- | --- |
| sa, wired (part 1's sizes) | 3.54 | −0.30 | 3.42 | −0.42 |
| sa_long, wired | 4.07 | +0.01 | 3.61 | −0.20 |
| comp, wired | 3.99 | −0.01 | 3.61 | −0.21 |

Part 1's extracted block gave 2.88 mV at ff_1v32_125 over signoff's 40 samples, 19% under the schematic with the sketch's wiring on the same sizes. Two sigmas of 40 samples each differ by about 16% (one standard deviation), and we have not run the difference down further. The longer latch NMOS kept part 1's gate area (1.04 um2 a device), but by the offset relation the gain that divides the latch's mismatch falls with the input pair's gm/Id (4.8 against 6.5 1/V at ff_1v32_125), and sa_long and comp sit at the 4 mV row. Part 3 must buy back about 15% of sigma, by a wider input pair or latch.

## Record

This is the second recorded attempt at the delay, energy and decisions rows. Every figure is from the run above, at schematic level, and "wired" is the floorplan sketch's wiring.

| sizes | wiring | ss_1v08_m40 delay (ps) | ff_1v32_125 energy (fJ) | offset sigma ff / ss (mV) | wrong over 0.45 to 1.0 V, ss_1v08_m40 / ss_1v32_m40 / tt |
| --- | --- | --- | --- | --- | --- |
| part 1's point (sa) | none | 779.9 | 421.2 | not run | 6 / 4 / 0 |
| part 1's point (sa) | sketch | 982.9 | 586.1 | 3.54 / 3.42 | 9 / 6 / 2 |
| sa_long (tail 2.0x2, input 1.9x4 at 0.26 um, latch 1.0x2 at 0.26 um and 0.8x2, resets 0.5 and 0.8) | none | 541.0 | 349.5 | not run | 2 / 2 / 0 |
| sa_long | sketch | 784.2 | 520.1 | 4.07 / 3.61 | 5 / 4 / 0 |
| comp (sa_long, clkb 0.5x1 and 1.0x1, PMOS tail 1.0x2, PMOS pair 0.8x4, resets 0.5x1, assists 0.5x2) | none | 544.7 | 459.7 | not run | 0 / 0 / 0 |
| comp | sketch | 793.8 | 767.4 | 3.99 / 3.61 | 6 / 0 / 0 |
| comp | quarter sketch | 608.4 | 525.3 | not run | 4 / 0 / 0 |
| dt_db | none | 489.3 | 636.5 | not run | 12 / 4 / 0 |

The best figures of this attempt:
- delay: 541.0 ps with no wiring (sa_long), 784.2 ps with the sketch's wiring; the double tail's 489.3 ps came with 12 wrong decisions,
- energy: 349.5 fJ with no wiring (sa_long), 520.1 fJ with the sketch's wiring,
- decisions: none wrong at the three corners with no wiring (comp), 4 wrong at ss_1v08_m40 with a quarter of the sketch's wiring.

Against part 1's record, 927 ps and 462 fJ on the extracted block, the sketch reads part 1's own sizes 6% long and 27% high, so sa_long would stand near 740 ps and 410 fJ once extracted, if the sketch misread it alike. Both rows stay more than twice their limits.

## Choice for part 3

Part 3 lays out the complementary StrongARM, comp above, with the budgets of the wiring table.

- It keeps the StrongARM latch that the specification names, and with no wiring it is the only candidate that met the decisions row at all three judged corners, which no sizing of an NMOS pair did in either attempt.
- It inherits sa_long's NMOS at 0.26 um, the best delay and energy of the candidates that decide the upper common modes, and adds 110 fJ for its second path.
- The double tail reached no row that the StrongARM family could not, so no second block is started. It missed the upper common modes at the cold slow corner, drew more energy, and its lead in delay with no wiring (489 to 598 ps against 541 ps) was gone once wired.
- Delay and energy stay out of reach. The latch at ss_1v08_m40 regenerates at about one threshold of overdrive, and the devices that the offset needs spend 350 fJ before any wiring.

The adopted candidate's margins are thin. Its low common-mode decisions hold only with far less wiring than part 1's block carried, and its offset sits at the row's limit. Part 3's sweep with the layout in the loop must hold both.

# Reach study, part 3: the complementary StrongARM laid out

Part 2 chose the complementary StrongARM at schematic level. Part 3 draws it with the primitives, extracts it, sizes it with the layout in the loop and signs off what it reaches. This is the third recorded attempt at the delay, energy and decisions rows. The block fits in 345.2 um², meets the offset, memory and area rows at every corner, and decides every ±1 mV input from 0.45 V to 1.0 V at 19 of 21 corners, against 11 for part 1's block. Delay and energy stay about twice and four times their limits (714 ps and 574 fJ), and the extracted wiring of every switched node is two to five times the budget that part 2 set.

## One connectivity table

The block's devices, their roles, groups and flavours, its ports, its matched pairs and the wiring budget are written once, in `designs/strongarm/circuit.toml`, and read through `yamp.circuit`. The sizing code takes its groups and roles from it, the schematic writer its devices and ports, and the layout script its nets, its pairs and the nets that it routes as mirror pairs, which must be the nets that a matched pair swaps. The tests read it too, and `tests/test_netlist.py` holds a few rows of it written out, so that a garbled table can't pass as its own reference.

## Layout

The layout is drawn from one new primitive, the centred pair (`yamp.primitives.centred_pair`): a two-row common-centroid pair with one unit of a third device on the axis of each row (AACBB over BBCAA), and optionally one unit of a mirror pair at each end of a row. A unit at 0.26 um takes five routing tracks, so a pair of such units is on the routing grid only in a row of odd length, and the centre unit gives it one. The centre is also where a shared device belongs: the tail sits between the halves of the input pair that it feeds.

| block (from the bottom) | rows | centre | ends | well |
| --- | --- | --- | --- | --- |
| input | M1, M2 four units a side at 0.26 um | M0 (tail) | none | ptap ring |
| latch_n | M3, M4 at 0.26 um | MC1 (clkb inverter, NMOS) | MA1, MA2 (assists) in the first row, MP3, MP4 (reset of X, Y) in the second | ptap ring |
| latch_p | M5, M6 | MC2 (clkb inverter, PMOS) | M9, M10 (reset of the outputs), then M7, M8 (reset of P, Q) | NWell in the ntap ring |
| pinput | MP1, MP2 four units a side, dummies at the ends | MP0 (PMOS tail) | none | NWell in the ntap ring |

- The clkb inverter is split between the two latch blocks, each half on the axis, so clkb runs straight up the axis to the PMOS tail. It needs no primitive of its own.
- The PMOS pair shares the latch's NWell. Its body is on vdd like every PMOS of the block, as in part 2's netlists, so a well of its own would only add a second ntap ring. That ring and its spacing cost about 45 um² at this width, which would take the block to about 390 um² against the 400 um² row, so the PMOS pair in its own NWell was not built.
- No capacitor unit was needed.
- The input pair has no end dummies, because seven units at 0.26 um would widen the block by 4.2 um (about 60 um²). Each side of the pair has one unit at a row end in each row, so the edges are alike for both devices.

Every matched pair has its own centroid check in `make check` (eight pairs). The input and latch pairs and the PMOS pair share their centroids. The resets, the assists and the X/Y resets are judged as mirror images. X, Y, clkb and tp carry no label, so the centroid check now names a gate net through other gates as well (KIND@LABEL).

## Wiring against the budget

`tests/test_wiring_budget.py` reads each switched node's wiring from signoff's extraction, every capacitor counted on each net it touches, and fails a node over its budget. Every node is over its budget:

| node | P, Q | X, Y | outp, outn | clk | clkb | tail | tp |
| --- | --- | --- | --- | --- | --- | --- | --- |
| budget (fF) | 7.6 | 5.1 | 4.3 | 5.6 | 2.8 | 3.4 | 3.0 |
| extracted (fF) | 16.03, 16.10 | 19.11, 18.81 | 13.60, 13.56 | 12.27 | 15.66 | 17.04 | 9.33 |

These figures are from signoff's extraction in the run of `make test` on the adopted point (2026-12-20, 8 cores, the working tree of this study's commit), read by `make check-wiring`. The routed track of P is 39.1 um, of an output 37.3 um and of clk 33.5 um (`python3 -m designs.strongarm.study.track` on the same run), 0.41 fF per um over those nets, as on part 1's block.

Three things make up most of it.

- The pairs' own coupling. A mirror pair is routed with its second net one or two tracks from the first, so X and Y run side by side from the PMOS pair down to the assists, and 9.4 fF of each one's 19 fF is to the other. clk and clkb share the axis for the same reason (5.1 fF).
- The units' own metal. The tail's 17 fF includes 3.4 fF to each of P and Q, mostly between the source straps and drain columns inside the input units, and 6.3 fF to vss.
- Span. P reaches from the input pair's drains at the bottom of the block to its reset switch in the NWell, 16 um higher, and 16 um of track is 6.6 fF at part 1's 0.41 fF per um, nearly all of P's 7.6 fF budget.

The budget is a quarter of part 2's sketch, which already laid every group of the block in its own row at the least track. A floorplan that meets it would have to halve the block's height and keep the nets of a pair apart, which the mirror routing does not do. The misses are listed one node a row (`yamp:miss:wiring_P` and so on).

## Trip point

The trip point with mismatch off moved by up to 9 mV with the order in which the nets were routed. The adopted order meets 5 of its 9 points on the starting layout and 7 on the adopted point, where the misses are −0.63 mV at ss_1v08_m40 and 1.0 V and −0.24 mV at tt and 0.45 V (the note "Trip point of the extracted comparator", complementary block). At ss_1v32_m40 the 0.45 V figure, which signoff does not measure, is past 1 mV, and signoff counts −1 mV at 0.45 V wrong there.

## Sweep with the layout in the loop

`make reach` runs part 1's sweep (`designs.strongarm.sizing.sweep`) on the new block, from the nine hand-written points of `designs/strongarm/reach_points.toml`. A point gives each of the twelve groups a finger width, a unit count and a gate length. The lengths stay as given (0.26 um for the input pair and the latch NMOS), and the centre and end devices keep the unit counts that the layout's blocks take. The rest works as in part 1, with three changes.

- The offset row is held on the measured sigma, not on the relation. A point that keeps the area, memory and upper decisions rows gets 24 mismatch samples (seeds 1 to 24) of the offset bench at ff_1v32_125 on its extracted netlist, and keeps the row at 3.5 mV or less. With the input pair at 0.26 um the relation reads 4.2 to 4.5 mV at ff_1v32_125 on every point of the sweep, while the 41 points measured gave 2.64 to 3.09 mV. The relation's gain at that corner is the listed miss `yamp:miss:offset_prediction`. The sweep writes the measured figure into the adopted point file, and the sizing code refuses a point on that figure where the file carries one.
- The trip point is kept where at least 5 of its 9 points are met, as on the starting layout.
- The best point has the fewest wrong decisions over the three corners, and then the least score max(delay / 350 ps, energy / 150 fJ). Delay and energy stay at more than twice their limits on every point, while the decisions row can still be met.

The run on this study's commit (`python3 -m designs.strongarm.sizing.sweep optimise --points designs/strongarm/reach_points.toml --data build/sizing/devices.json --out build/reach --rounds 3 --jobs 6`, 2026-12-20, 6 workers on 6 of 8 cores, 62 minutes) ran the 9 points and two rounds of 28 and 27 neighbours, 64 points in all, each built, extracted and simulated. It was held to three rounds for time, and its third round's best point still had neighbours left. Of the 64 points 32 kept every row. The others missed the upper decisions (23), the memory row (14), the area (4) or the trip point (9 of the 41 whose trip points were measured). Where a change of sizes moved the routes, the trip point moved by up to 5 mV, and a point missed its upper decisions for that reason alone (narrow_input, narrow_tail and wide_latch got 11 to 14 decisions wrong at each corner).

| point | change from part3_start | ss_1v08_m40 delay (ps) | ff_1v32_125 energy (fJ) | measured sigma (mV) | wrong at ss_1v08_m40 / tt / ff_1v32_125 | trip points met | kept |
| --- | --- | --- | --- | --- | --- | --- | --- |
| part3_start | none | 725.6 | 611.5 | 3.02 | 4 / 0 / 0 | 5 of 9 | yes |
| strong_second | PMOS tail 1.5x2, PMOS pair 1.2x4, assists 1.5x1 | 725.8 | 681.0 | not measured | 5 / 0 / 0 | not measured | no (upper decisions) |
| adopted | PMOS tail 0.8x2, PMOS pair 0.6x4, assists 0.5x1 | 714.1 | 574.0 | 3.05 | 4 / 0 / 0 | 7 of 9 | yes |
| fastest kept | input 2.75x4, PMOS tail 0.8x2, PMOS pair 0.6x4, assists 0.8x1 | 709.9 | 606.9 | 2.92 | 4 / 0 / 0 | 7 of 9 | yes |
| fastest and least energy of all | tail 2.5x2, PMOS tail 0.8x2, PMOS pair 0.6x4, assists 0.8x1 | 666.5 | 565.3 | not measured | 3 / 0 / 0 | not measured | no (upper decisions) |

Sizes are finger width in um times units of two fingers. No point decided 0.45 V at ss_1v08_m40, and none got fewer than 3 decisions wrong there. A stronger second path did not help (strong_second), while a weaker one saved 37 fJ at no cost in decisions, so at that corner the decision is not held back by the PMOS pair. Both 0.45 V decisions end with |outp − outn| near 20 mV, and the 0.5 V ones near 265 mV, against the 540 mV needed: the latch is still regenerating when the evaluation ends.

## Signoff of the adopted point

`make views` sized the adopted point into `designs/strongarm/sizes.toml`, and signoff's run of `make test` on it (2026-12-20, 8 cores, the working tree of this study's commit) gave:

| row | figure | limit | corners met |
| --- | --- | --- | --- |
| delay | 714.11 ps at ss_1v08_m40, 395.70 ps at tt | 350 ps | 3 of 21 |
| energy | 574.01 fJ at ff_1v32_125, 398.95 fJ at tt, least 289.82 fJ at ss_1v08_m40 | 150 fJ | 0 of 21 |
| decisions | 4 wrong at ss_1v08_m40 (0.45 and 0.5 V unresolved), 1 at ss_1v32_m40 (−1 mV at 0.45 V) | 0 | 19 of 21 |
| trip point | −0.63 mV at ss_1v08_m40 and 1.0 V, −0.24 mV at tt and 0.45 V | ±0.2 mV | 7 of 9 points |
| offset sigma | 2.64 mV at tt, 2.94 mV at ff_1v32_125, 2.58 mV at ss_1v08_m40 | 4 mV | 3 of 3 |
| offset 3 sigma | −8.44 to +7.43 mV at tt | ±12 mV | met |
| memory (0.6 V) | none wrong | 0 | 21 of 21 |
| memory_range (stretch) | 2 wrong at ss_1v08_m40 (0.45 V), 1 at ss_1v32_m40 | 0 | 19 of 21 |
| area | 345.2 um² | 400 um² | met |

DRC, LVS, the rebuilt views and all eight faults (swap_fingers, swap_latch_n, swap_latch_p, no_guard_ring for the centroid and DRC, shrink_input, join_outputs for LVS and DRC) pass on the new block.

## Record

This is the third recorded attempt at the delay, energy and decisions rows. The first two are in parts 1 and 2.

| attempt | what | best delay at ss_1v08_m40 (ps) | best energy at ff_1v32_125 (fJ) | decisions |
| --- | --- | --- | --- | --- |
| 1 (part 1) | the plain StrongARM sized with its layout in the loop, extracted | 864.1 with the trip point given up, 731.5 over the area limit, 927.1 adopted | 422.3 with the trip point given up, 462.4 adopted (473.7 with the 38-cycle bench) | 0.45 V never resolved at ss_1v08_m40; missed at 10 of 21 corners |
| 2 (part 2) | topologies at schematic level | 541.0 with no wiring, 784.2 with the sketch's wiring | 349.5 with no wiring, 520.1 with the sketch's wiring | none wrong with no wiring (complementary), 4 wrong at ss_1v08_m40 with a quarter of the sketch's wiring |
| 3 (part 3) | the complementary StrongARM laid out and swept, extracted | 666.5 with an upper decision wrong, 709.9 kept, 714.1 adopted | 565.3 with an upper decision wrong, 574.0 adopted | 3 wrong at ss_1v08_m40 at best; the adopted point misses at 2 of 21 corners |

## Why part 3 recorded the missed rows out of reach

Part 4 withdrew the delay and energy claims below (design review R21). They rest on the points that the first three attempts tried, not on a bound, and runs outside the project found plain StrongARMs faster and cheaper than any of them.


- **Energy (150 fJ).** The row allows 86 fF switched at full swing at 1.32 V. Part 2's complementary block spent 460 fJ with no wiring at all, and the extracted block spends 574 fJ, of which the clock term alone is 74 fJ. Every topology of part 2 spent 350 to 640 fJ with no wiring, and the offset row sets the input pair that costs most of it. Three attempts give 422, 350 (no wiring) and 565 fJ at best. We record the row as out of reach for this specification's offset at 1.2 V in this kit, with 574.0 fJ as the adopted figure.
- **Delay (350 ps).** At ss_1v08_m40 the latch regenerates at about one threshold of overdrive, and no sizing in three attempts came under 541 ps even with no wiring. The extracted block's best was 666.5 ps. We record the row as out of reach at ss_1v08_m40, with 714.1 ps as the adopted figure. It is met at 3 corners (280.7 ps at ff_1v32_m40, 314.4 ps at ff_1v32_125 and 333.3 ps at fs_1v32_m40).
- **Decisions (0).** This row is not out of reach. With no wiring the same topology decided every input at the three judged corners (part 2), and the layout misses only where its wiring slows the latch at 0.45 and 0.5 V at ss_1v08_m40 and where its trip point passes 1 mV at 0.45 V at ss_1v32_m40. A layout within the wiring budget, or a crossing of the pairs that keeps the trip point at 0.45 V within ±0.2 mV, are what remain. Its best figure is 3 wrong at one corner (part 3), and the adopted block misses at 2 of 21 corners.

# Reach study, part 4: the joint front

Part 4 is the fourth recorded attempt at the delay, energy and decisions rows. It splits one decision's energy by supply branch, reproduces the two plain StrongARMs found outside the project, maps the front of energy, delay and the low common-mode decisions at schematic level over the levers that part 3 held fixed, and holds a joint hand bound to it. Two faults of the decide bench came out on the way and were mended first. No point reaches either row while it decides every input. The fastest such point takes 498.9 ps at ss_1v08_m40 and the cheapest 372.4 fJ at ff_1v32_125, both with no wiring, and with half of part 3's wiring the front runs from 588.4 ps at 569.4 fJ to 769.6 ps at 492.4 fJ. The bound covers only one of the three candidates, so no row is recorded out of reach, and `sizes.toml` stays.

## Two faults of the decide bench

- The clock term was integrated from the rising edge itself, and ngspice's integral dropped the edge's first time step. It read about 4% low in most cycles and up to three quarters low in the last memory cycles (design review T6). The window now starts 100 ps before the rising edge and ends 100 ps before the falling one.
- The sweep took +1 mV then −1 mV at every common mode, and the delay and memory cycles alternate as well, so a comparator that only toggles from one decision to the next decided every cycle right (design review T7). The faster of the two outside points is one: its 0.3 um reset of P and Q leaves P about 0.1 V low at ss_1v08_m40, and with +1 mV held its decisions alternate. Each common mode of the sweep now takes its pair in the order opposite to the one before, so a sign repeats at every step.

Every figure of this part is on the mended bench.

## Energy ledger

`designs.strongarm.study.ledger` runs the decide bench twice at one corner: once as it is, and once with a 0 V source in series with every vdd terminal of the block, grouped by the devices of `circuit.toml` that they belong to. It integrates each branch over the bench's own window for one cycle, and fails unless the branches, the wiring capacitors on vdd and the clock pin add to the bench's energy within 3%. Beside each branch it prints C·ΔV·VDD of the nodes that the branch charges, where C is the node's wiring, the device capacitance of the kit's device data and the bench's load, and ΔV is the node's swing in that cycle. `tests/test_ledger.py` holds the sum, a branch left out (which fails), and one known capacitor of 100 fF on the clkb inverter, which the ledger reads at 175.6 fJ against C·ΔV·VDD of 170.9 fJ.

One decision at ff_1v32_125 on part 3's adopted block (`python3 -m designs.strongarm.study.ledger --netlist NETLIST [--no-wiring] [--cm 0.6] --out build/ledger/NAME`, 2026-12-20, on the mended bench; the schematic is `build/netlist/strongarm.spice` and the extraction is signoff's of the same tree), in fJ:

| branch | schematic, 0.6 V | extracted, 0.6 V | extracted without wiring capacitors, 0.6 V | extracted, largest decision (−1 mV at 0.9 V) |
| --- | ---: | ---: | ---: | ---: |
| latch PMOS (M5, M6) | 74.3 | 87.3 | 56.2 | 95.4 |
| reset of P and Q (M7, M8) | 137.6 | 170.7 | 108.7 | 199.2 |
| reset of the outputs (M9, M10) | 59.3 | 77.0 | 46.7 | 94.4 |
| clkb inverter (MC2) | 24.3 | 49.1 | 16.8 | 48.4 |
| PMOS tail (MP0) | 39.5 | 71.1 | 27.8 | 62.1 |
| clock pin | 55.4 | 71.7 | 39.7 | 73.4 |
| PMOS pair's bulk, wiring to vdd, dummies | −0.6 | −0.4 | −0.4 | −0.3 |
| total | 389.8 | 526.3 | 295.5 | 572.6 |

In every run the branches and the bench's own run agree within 0.01%.

- The wiring spends 230.8 of the 526.3 fJ at 0.6 V. It raises every branch, the reset of P and Q most (62 fJ), then the PMOS tail (43 fJ), the clkb inverter and the clock (32 fJ each), the latch PMOS and the output resets (31 fJ each).
- The reset of P and Q draws 170.7 fJ, where C·ΔV·VDD of P and Q is 142.1 fJ. In reset the input pair lifts the tail node to about a threshold under the common mode, and that charge also comes through M7 and M8, which is why this branch grows with the common mode (137.6 fJ at 0.6 V and 192.3 fJ at 1.0 V on the schematic).
- The latch PMOS and the output resets together draw 164.3 fJ, where the outputs' C·ΔV·VDD is 108.9 fJ. The rest is current through the latch PMOS while the winning output dips by 0.65 V.
- The PMOS tail draws 71.1 fJ against 13.4 fJ of C·ΔV·VDD on tp, because it also charges X and Y, which its column leaves out.
- The schematic reads 94 fJ above the extraction without its wiring capacitors. Its one instance a finger carries a whole source and drain column on each side, while the drawn unit shares the drain column between its two fingers, and the extraction without capacitors also loses the units' own metal.

## The two outside points

Both are plain NMOS StrongARMs with no wiring. The outside figures are from runs with the kit's models outside the project, and "ours" from the front's run below (drawn diffusion, mended bench). A third column is from a probe during this part, on the bench before T7 and not committed, with one instance a device and ng equal to its fingers, which is how the kit's model shares the inner columns.

| point | figure | outside | ours | one instance a device |
| --- | --- | ---: | ---: | ---: |
| a (pair 19.4 x 0.2 um, tail 1 um) | energy at ff_1v32_125, 0.6 V / 1.0 V (fJ) | 133.4 / 179.7 | 150.3 / 202.8 | 132.9 / 181.4 |
| | delay at ss_1v08_m40 (ps) | 777 | 838.7 | 754 |
| | sigma at ff_1v32_125 / ss_1v08_m40 / tt (mV) | 3.20 / 2.97 / 3.01 | 3.21 / 2.90 / 3.02 | not run |
| | wrong at ss_1v08_m40 | 2 (at 0.45 V) | 6 | |
| b (pair 38.0 x 0.2 um, tail 4 um) | energy at ff_1v32_125, 0.6 V / 1.0 V (fJ) | 231.1 / 318.3 | 272.0 / 372.7 | 231.1 / 322.8 |
| | delay at ss_1v08_m40 (ps) | 328 | 413.9 | 451 |
| | sigma at ff_1v32_125 / ss_1v08_m40 / tt (mV) | 2.82 / 2.32 / 2.34 | 2.48 / 3.37 / 2.23 | not run |
| | wrong at ss_1v08_m40 | 2 (at 0.45 V) | 12 | |

The offsets of point a agree within the spread of 40 samples. The energies differ by the diffusion: with the kit's shared columns they agree within 2%, and the drawn unit, which shares only its drain column, reads 13% higher. Point b's 328 ps could not be reproduced. It is a delay taken from an incomplete reset, since its decisions follow the one before, and on the mended bench it gets 12 decisions wrong at ss_1v08_m40 and 2 at ss_1v32_m40. So neither outside point shows that a row can be met while the block decides.

## The front

`designs.strongarm.study.front` runs the decide bench at 12 corners (ss_1v08_m40, tt, and every 1.32 V corner) on each point of `designs/strongarm/study/front.toml`, and 40 offset samples at ff_1v32_125 and ss_1v08_m40 on the front. The front is the set of points, at the main wiring scale, with no wrong decision or memory pair at ss_1v08_m40, ss_1v32_m40 and tt that no other such point beats in both delay at ss_1v08_m40 and energy of the worst decision over the ten 1.32 V corners. The wiring floor of each node is not extracted yet (reach study, part 5), so each node carries part 3's extracted wiring times a scale, as a capacitor to vss, and 0.5 is our estimate of floor plus routed track. Every netlist carries the drawn unit's diffusion.

The candidates are the plain StrongARM (sa), part 3's complementary block with its second path from full size down to a quarter (sa_comp), and a cheaper second path of this part (sa_clkp). In sa_clkp the PMOS pair's sources sit on clk itself, with no tail and no tp node, so the pair is off in reset and gets its whole VSG in evaluation, and X and Y are reset low by NMOS on clkb as before. The levers are the input pair's length (0.13 to 0.5 um) at about 3 to 4.5 um² a device, the latch NMOS and PMOS at 0.13 and 0.26 um, the tail from 1 to 8 um and the resets from the kit's least up to 1 um.

The run (`python3 -m designs.strongarm.study.front run --points designs/strongarm/study/front.toml --out build/front --jobs 7`, 2026-12-20, about 45 minutes on 7 workers, on a worktree of the mended bench with this part's study files) gave 127 points, 1524 decide runs and 640 offset samples. Its summary is `tests/cases/front/summary.json`, and `doc/figures/reach_front.png` is drawn from it by `python3 -m designs.strongarm.study.front_plot`. The worst decision was at ff_1v32_125 on every point of the front.

| candidate | points (half wiring, quarter, none) | deciding every input | least delay deciding (ps) | least energy deciding (fJ) | fewest wrong at half wiring |
| --- | --- | --- | --- | --- | --- |
| sa | 65, 3, 3 | none | | | 8 |
| sa_comp | 13, 1, 1 | only with a quarter of the wiring or none | 593.4 (quarter), 534.2 (none) | 508.5 (quarter), 439.6 (none) | 3 |
| sa_clkp | 33, 4, 4 | 7 at half wiring, every point with less | 588.4 (half), 498.9 (none) | 492.4 (half), 372.4 (none) | 0 |

![The joint front](figures/reach_front.png)

| front point | what it changes | delay (ps) | energy (fJ) | sigma ff / ss (mV) | max(delay/350 ps, energy/150 fJ) |
| --- | --- | ---: | ---: | --- | ---: |
| clkp_d_p12_a45 | input 2.81x4 at 0.2 um, tail 2x2, latch NMOS 2x1 at 0.26 um, PMOS pair 1.2x4 | 588.4 | 569.4 | 3.35 / 2.92 | 3.80 |
| clkp_d_p18_inv | input 1.88x4 at 0.2 um, PMOS pair 1.8x4, clkb inverter at its least | 654.2 | 561.7 | 3.81 / 3.49 | 3.74 |
| clkp_a_p24_a45 | input 2.81x4, tail 2x1, latch NMOS 1x1, PMOS pair 2.4x4 | 688.4 | 558.8 | 4.10 / 2.63 | 3.73 |
| clkp_c_p18_pr | input 1.88x4, latch NMOS 1x1, PMOS pair 1.8x4, X and Y resets 1x1 | 700.3 | 516.3 | 4.24 / 3.58 | 3.44 |
| clkp_b_p18_pr | input 1.44x4 at 0.26 um, tail 2x1, PMOS pair 1.8x4, X and Y resets 1x1 | 769.6 | 492.4 | 4.04 / 3.15 | 3.28 |

Sizes are finger width in um times units of two fingers, and the resets of P, Q and the outputs are 0.5x1 (1 um) on every front point. Three of the five miss the 4 mV offset row at ff_1v32_125 by their 40 samples, so the best front point that keeps it is clkp_d_p18_inv, at 3.74 times the energy row.

- No plain StrongARM decides 0.45 V at ss_1v08_m40 and ss_1v32_m40 at any size tried, with or without wiring, as design review R4 predicts.
- Part 3's tailed second path decides every input only with a quarter of part 3's wiring or less. At half wiring it still misses 0.45 and 0.5 V at ss_1v08_m40 with its PMOS pair at 1.8x4 and its PMOS tail at 2.4x2 or 2.4x4.
- The clock-fed pair decides everything at half wiring once it is 1.8 to 2.4 um x 4, since only a pair with no tail gets its whole VSG at 1.08 V. It is not cheaper. In the staged runs before T7 its clock pin delivered about 215 fJ of one decision at ff_1v32_125 against 53 fJ on the plain block of the same sizes, and a real clock buffer would have to carry that current, which the bench's ideal clock source hides along with the slower edge that buffer would give.
- Each quarter of part 3's wiring costs 44 to 61 ps and 63 to 69 fJ (clkp_d_p18_a45 and comp_d_p18 at 0, 0.25 and 0.5).
- The staged runs that chose this grid, on the bench before T7 and with whole diffusion columns, showed the other levers. Resets of P and Q at the kit's least (0.15x1, 0.3 um) leave memory at ss_1v08_m40 with the wiring, and resets of 0.5x1 (1 um) remove it for about 17 fJ. A wider tail and a 0.26 um latch NMOS shorten the delay, a 0.13 um latch PMOS beats 0.26 um, and of the input lengths at 3 um² only 0.2 and 0.26 um resolved every delay cycle with a 2 um tail.

## Joint bound and reach

`designs.strongarm.study.joint` extends part 2's sized model of sa and sa_comp with the terms that the ledger shows: the input pair's channel charge, the tail node lifted to a threshold under the common mode, the current through the latch PMOS while the outputs regenerate, and a regeneration time scaled by a factor fitted at each corner for the Miller capacitance and the large-signal end of the swing, which the device data does not hold. Drain junctions follow the drawn unit. The bound speaks only for sizings that decide every input, so it is held to the simulated points that do, and the others are left out of its shading and its delay comparison. Of the 16 calibration points (`tests/cases/joint/calibration.json`) and the front's 127, four such points are of a candidate the model covers, all sa_comp: comp_l26 and comp_l40_half with no wiring, and comp_d_p18 with none and with a quarter. On those the model reads the delay at 0.92 to 1.08 and the energy at 0.89 to 0.98 of the simulation, and `tests/test_joint.py` holds every held point within 25%. The shaded bound divides the delay by 1.077 and the energy by 0.980. It models the energy at ff_1v32_125 alone, which was the worst 1.32 V corner at 125 of the front's 127 points, the two held ones among them (the other two, plain StrongARMs with decisions wrong, were worst at fs_1v32_125). The calibration points ran ss_1v32_m40 and ff_1v32_125 alone of the 1.32 V corners.

The reach search (`python3 -m designs.strongarm.study.joint reach --data build/sizing/devices.json --calibration tests/cases/joint/calibration.json tests/cases/front/summary.json`, 2026-12-20, 142,560 sizings of sa_comp, 109,440 of which meet the offset condition) takes no wiring, which lies under any floor. A sizing counts when its input pair's threshold term alone meets the 4 mV sigma row, a condition that every sizing meeting the row must meet.

| row | least shaded bound (sa_comp) | at the sizing | judgment for sa_comp |
| --- | --- | --- | --- |
| delay at ss_1v08_m40 | 436.8 ps | input 7.5x2 at 0.26 um, tail 4x1, latch NMOS 2x1 at 0.26 um, the rest at 0.15 um | past 350 ps at every sizing |
| energy at ff_1v32_125 | 105.5 fJ | input 0.95x1 at 0.6 um, tail 0.5x1, latch NMOS 0.5x1 at 0.26 um, half the second path (923.6 ps shaded) | not ruled out |
| energy with the delay within 350 ps | none | | no sizing |

No row is recorded out of reach. The bound covers sa_comp alone: no plain StrongARM decides every input, so the model has no held point for sa and its sizings are not searched, and sa_clkp is not modelled. The judgment for sa_comp also rests on four held points, all near the same sizes, and its grid reaches far beyond them. The least-energy sizing and the least-delay sizing of an earlier search, simulated, both missed 22 or more decisions, so the energy that the bound leaves open has not been reached by a sizing that decides.

## Adoption

No front point replaces `sizes.toml` (design review R17). The front holds only sa_clkp points, which today's layout does not draw. The best sa_comp point, comp_d_p18, misses 3 decisions at ss_1v08_m40 at half wiring. Its nearest drawable neighbour was built and extracted on today's floorplan by the sweep (`python3 -m designs.strongarm.sizing.sweep run` on that one point, 2026-12-20): the input pair at 2.09x4 at 0.18 um for the sizing code's ladder of lengths, and both latch pairs as two units a side for the layout's latch blocks, at the same widths. It gave 891.8 ps at ss_1v08_m40 and 566.8 fJ at ff_1v32_125, with 6 decisions and 3 memory pairs wrong at ss_1v08_m40, in 360.7 um², so it stays a study point. The floorplan of part 5 adopts the sizes.

## Signoff of the adopted block on the mended bench

Part 3's block is unchanged. Signoff in `.ci/run` on a clean clone of this part's commits (2026-12-20, 8 cores) gave the same delay (714.11 ps at ss_1v08_m40, met at 3 of 21 corners), the same wrong decisions (4 at ss_1v08_m40 and 1 at ss_1v32_m40) and memory pairs (2 and 1), the same trip point and offsets, and 572.57 fJ at ff_1v32_125 against 574.01 fJ before. The block does not toggle, so the new sweep order found nothing new on it. The clock window moves each cycle's energy by a few fJ, and the largest decision at ff_1v32_125 is now −1 mV at 0.9 V.

## Record

This is the fourth recorded attempt at the delay, energy and decisions rows. The first three are in parts 1 to 3, whose figures are on the decide bench before T6 and T7.

| attempt | what | best delay at ss_1v08_m40 (ps) | best energy at ff_1v32_125 (fJ) | decisions |
| --- | --- | --- | --- | --- |
| 1 (part 1) | the plain StrongARM sized with its layout in the loop, extracted | 864.1 with the trip point given up, 927.1 adopted | 422.3 with the trip point given up, 462.4 adopted | 0.45 V never resolved at ss_1v08_m40; missed at 10 of 21 corners |
| 2 (part 2) | topologies at schematic level | 541.0 with no wiring, 784.2 with the sketch's wiring | 349.5 with no wiring, 520.1 with the sketch's wiring | none wrong with no wiring (complementary), 4 wrong at ss_1v08_m40 with a quarter of the sketch's wiring |
| 3 (part 3) | the complementary StrongARM laid out and swept, extracted | 666.5 with an upper decision wrong, 714.1 adopted | 565.3 with an upper decision wrong, 574.0 adopted | 3 wrong at ss_1v08_m40 at best; the adopted point misses at 2 of 21 corners |
| 4 (part 4) | the joint front at schematic level, drawn diffusion, mended bench | 498.9 deciding every input with no wiring, 588.4 with half of part 3's wiring; 401.7 with 19 decisions wrong | 372.4 deciding every input with no wiring, 492.4 with half wiring; 213.4 with 8 decisions wrong | none wrong at the three judged corners with half wiring (7 points of sa_clkp); 6 wrong at ss_1v08_m40 on today's floorplan for the drawable complementary point |
