# StrongARM comparator

The comparator is a complementary StrongARM latch on sg13_lv at 1.2 V (reach study, part 3). Clock low resets P, Q and both outputs to VDD through four PMOS switches, and an in-block inverter drives clkb high, which holds X and Y low and turns off the PMOS tail. Clock high turns on the NMOS tail, the input pair discharges P and Q, the latch NMOS pair then pulls the outputs, and the PMOS cross-coupled pair regenerates. At the same time clkb falls, the PMOS pair charges X and Y, and the assists on X and Y pull P and Q down as the NMOS pair does, which carries the decision at low common modes where the NMOS pair is barely on. The outputs are the resetting outp and outn of the latch itself, and each must drive a small load of its own, such as one inverter, before any latch: an SR latch straight on outp and outn gives the block a memory, so that a 1 mV decision follows the one before it. The devices, nets and matched pairs are in `designs/strongarm/circuit.toml`.

## Sizes

The sizes below are those of `designs/strongarm/sizes.toml`, which `make sizes` writes from the point that the reach study's sweep adopted (the note "Reach study, part 3"). Every device is built from two-finger units, and each finger is its own instance in the schematic, as the extraction sees it.

| device | role | units | finger (um) | L (um) | W (um) |
| --- | --- | --- | --- | --- | --- |
| M0 | tail | 2 | 2.0 | 0.13 | 8.0 |
| M1, M2 | input pair | 4 each | 2.5 | 0.26 | 20.0 each |
| M3, M4 | latch NMOS | 2 each | 1.0 | 0.26 | 4.0 each |
| M5, M6 | latch PMOS | 2 each | 0.8 | 0.13 | 3.2 each |
| M7, M8 | reset of P, Q | 1 each | 0.5 | 0.13 | 1.0 each |
| M9, M10 | reset of outn, outp | 1 each | 0.8 | 0.13 | 1.6 each |
| MC1, MC2 | clkb inverter, NMOS and PMOS | 2 each | 0.25, 0.5 | 0.13 | 1.0, 2.0 |
| MP0 | PMOS tail, on clkb | 2 | 0.8 | 0.13 | 3.2 |
| MP1, MP2 | PMOS pair, drains X and Y | 4 each | 0.6 | 0.13 | 4.8 each |
| MP3, MP4 | reset of X, Y to vss, on clkb | 1 each | 0.5 | 0.13 | 1.0 each |
| MA1, MA2 | assists, P and Q to vss, gates Y and X | 1 each | 0.5 | 0.13 | 1.0 each |

The layout draws each pair as a centred pair in two rows, with one unit of a third device on the axis of each row and one unit of a mirror pair at each end of some rows (the note "Reach study, part 3", layout). So the pairs take an even unit count, the tails and the two halves of the clkb inverter two units, and the resets and assists one. The layout is 13.52 x 25.53 um (345.2 um2).

## Sizing

### Device data

`yamp.sizing.devices` runs the kit's models in ngspice at the three sizing corners (tt, ff_1v32_125 and ss_1v08_m40), each run in its own folder on one thread. At each corner it takes an operating point for every role of the latch, each one instance of 2 um at L = 0.13 um:

| operating point | device | bias |
| --- | --- | --- |
| input | lv NMOS | VGS = 0.6 V, VDS = VDD/2 |
| latch_n | lv NMOS | VGS = VDD/2, VDS = VDD/2 |
| latch_p | lv PMOS | VSG = VDD/2, VSD = VDD/2 |
| tail | lv NMOS | VGS = VDD, VDS = 0.1 V |
| reset_p | lv PMOS | VSG = VDD, VSD = 0.1 V |

Each gives Id/W, gm/Id, gds, Cgg and Cdd per um, the threshold, and the current's sensitivity to the instance's L and W. gm, gds and the threshold are the model's own operating-point values, the capacitances come from a 1 MHz AC run, and the sensitivities from central differences of 2 nm.

The threshold coefficient comes from a fixed-seed Monte Carlo of 200 diode-connected pairs (4 um by 1 um, one instance each) with the kit's mismatch sections, less the small part of the spread that the per-instance L and W draws give at that size. The L and W draws themselves (2 nm and 4 nm, one each per instance, not scaled by area) are read from the kit's mismatch file.

| corner | gm/Id of the input (1/V) | Id/W of the input (uA/um) | Avt NMOS (mV um) | Avt PMOS (mV um) |
| --- | --- | --- | --- | --- |
| tt | 10.1 | 21.1 | 3.46 | 2.24 |
| ff_1v32_125 | 6.5 | 50.7 | 3.90 | 2.37 |
| ss_1v08_m40 | 16.1 | 6.4 | 3.62 | 2.09 |

These figures are from `make sizes` on the sizing change. The kit states 3.9 and 2.2 mV um, and the spread of 200 pairs is about 5% of sigma. Note that the lv NMOS threshold falls as L grows from 0.13 um (reverse short-channel effect), so near threshold the current rises with L, and the L sensitivity of the input device is negative (-1.4 at tt, -2.1 at ss_1v08_m40). Only its square enters the offset.

### Offset

The offset follows the split of the reference thesis ("Time Interleaved SAR ADC", section 4.8.1.3), σos² = σpre² + σlatch²/G². Each pair contributes twice the variance of one device:

- the area term Avt²/(W L),
- and the per-instance terms ((s_L σL/L)² + (s_W σW/w)²) / (N (gm/Id)²), where N is the device's instance count, w its finger width, and s_L and s_W the current's sensitivities.

σpre is the input pair's, and σlatch is the latch NMOS and PMOS pairs' together. The gain G is the input pair's gm/Id times Vthn + |Vthp|. The input pair's difference current integrates first on P and Q while they fall by a latch NMOS threshold, and then, passed by the latch NMOS as cascodes, on the outputs while they fall by a PMOS threshold.

The gain relation was chosen against runs of the first-cut block that held mismatch on one part only. These were 20 seeds on the schematic netlist, run through `yamp.spice` by a script outside the repository. With the latch alone the spread was 1.28 mV at ff_1v32_125 and 0.99 mV at tt. The relation gives 2.47 and 0.96 mV there. A gain of (gm/Id)·Vthn times the latch NMOS's (gm/Id)·|Vthp| gave 2.83 and 0.44 mV. The relation reads high at ff_1v32_125, which is on the safe side.

### Noise

The noise follows the reference thesis's relation for a common-source stage with a current-source load (section 4.6), Vn² = 4kTγ (1/gm1 + gm2/gm1²) per side. Here gm1 is the input device's and gm2 the latch PMOS's, with γ = 1. The pair integrates for the time P takes to fall by a latch NMOS threshold at the input device's current, T = C_P Vthn / Id1, whose noise bandwidth is 1/(2T). That gives σn² = 2 Vn² / (2T).

### Choice

The sizing code has a least-width search. Of all finger widths on its grids (input 1.0 to 4.0 um in 50 nm steps, so that 80% of one is still on the kit's grid; latch 0.4 to 3.0 um in 100 nm steps), it takes the least summed width of the three pairs whose predicted offset is at most 3.5 mV at every sizing corner. The tail is the least that sinks both input devices' current at tt with at most 0.1 V across it, and the resets are 1.0 um. This gave the block its sizes until the reach study (input 3.85 um x 4, latch 2.0 um x 2 and 1.2 um x 2, tail 2.4 um x 2).

The block is now sized from the point that the reach study's sweep adopted (`designs/strongarm/reach_point.toml`). That point was chosen on the extracted block's decisions, then on its delay at ss_1v08_m40 and energy at ff_1v32_125, among the points that keep the offset target, the area, the memory and upper decisions and at least 5 of the 9 trip points. With the input pair at 0.26 um the offset relation reads 4.31 mV at ff_1v32_125, while the extracted block gave 3.05 mV over the sweep's 24 samples and 2.94 mV over signoff's 40, so the sweep holds the offset target on the measured sigma and writes it into the point file, and the sizing code refuses a point on that figure where the file carries one (3.5 mV). The sweep's 24 samples estimate a sigma to about 14%, and 3.5 mV leaves about that to the 4 mV limit. Noise is predicted and not held, because its row is a stretch one.

The relation still predicts every sizing corner, and its gain at ff_1v32_125 is the listed miss `yamp:miss:offset_prediction`. The second path is outside both relations.

| corner | predicted offset sigma (mV) | σpre (mV) | σlatch (mV) | G | predicted noise (uV rms) | integration (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.53 | 2.15 | 7.09 | 5.3 | 460 | 16.0 |
| ff_1v32_125 | 4.31 | 2.44 | 8.61 | 2.4 | 799 | 7.2 |
| ss_1v08_m40 | 2.36 | 2.26 | 6.83 | 9.8 | 296 | 38.3 |

## Decide bench

The decide bench (`designs/strongarm/benches/decide.sp`) runs 38 cycles of the 500 MHz clock in one transient of 77 ns. Each cycle's input is set during reset, 0.3 ns after the falling clock edge. The inputs come from ideal voltage sources, the clock is an ideal pulse with 30 ps edges, and each output carries 5 fF. The figures below hold under these conditions.

| cycles | common mode (V) | input (mV) | judged by |
| --- | --- | --- | --- |
| 0 to 3 | 0.60 | -100, +1, +100, -1 | memory row |
| 4, 5 | 0.60 | +1, -1 | delay row |
| 6 to 29 | 0.45 to 1.00 in 50 mV steps, two cycles each | +1, -1 at 0.45 V, then the order turns at each step | decisions row, datasheet points |
| 30 to 33 | 1.00 | -100, +1, +100, -1 | memory row |
| 34 to 37 | 0.45 | -100, +1, +100, -1 | memory row |

Because the order of each sweep pair turns at every step, a sign repeats at every step of the common mode, so a block that only toggles from one decision to the next gets half of the sweep wrong (design review T7). A memory pair is a 1 mV decision right after a 100 mV one of the opposite sign (cycles 1, 3, 31, 33, 35 and 37). The memory row counts all six (`memory_range_wrong`), so that the reset of a second input path is seen at both ends of the range (design review R14), and the post also prints them by common mode (`memory_wrong_cm450`, `memory_wrong_cm600`, `memory_wrong_cm1000`). `memory_wrong` counts the two pairs at 0.6 V alone, which was the memory row's figure until the specification took in the other two common modes. A decision is wrong unless both outputs were at least 0.9 VDD just before the clock rose and |outp - outn| reached VDD/2 with the input's sign at the end of evaluation. The energy row takes the largest energy of all 38 cycles.

## Results

These figures are from the signoff run of `make test` on the reach study's adopted point (2026-12-20, 8 cores, the working tree that became the commit of reach study part 3), on the extracted netlist (`parasitics = "rc"`). The per-common-mode points are the decide bench's datasheet lines in that run's `spec/decide/<corner>/post.log`. A delay is the slower of +1 mV and -1 mV, and an energy the larger. "None" is a common mode where a decision didn't resolve within the evaluation.

| cm (V) | tt delay (ps) | tt energy (fJ) | tt wrong | ss_1v08_m40 delay (ps) | ss_1v08_m40 energy (fJ) | ss_1v08_m40 wrong | ff_1v32_125 delay (ps) | ff_1v32_125 energy (fJ) | ff_1v32_125 wrong |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.45 | 555 | 380 | 0 | none | 206 | 2 | 363 | 507 | 0 |
| 0.50 | 489 | 384 | 0 | none | 211 | 2 | 339 | 511 | 0 |
| 0.55 | 431 | 389 | 0 | 800 | 224 | 0 | 326 | 518 | 0 |
| 0.60 | 396 | 394 | 0 | 714 | 224 | 0 | 314 | 524 | 0 |
| 0.65 | 376 | 398 | 0 | 682 | 228 | 0 | 307 | 533 | 0 |
| 0.70 | 365 | 373 | 0 | 671 | 235 | 0 | 302 | 543 | 0 |
| 0.75 | 361 | 355 | 0 | 679 | 241 | 0 | 299 | 550 | 0 |
| 0.80 | 358 | 349 | 0 | 702 | 247 | 0 | 298 | 558 | 0 |
| 0.85 | 360 | 348 | 0 | 738 | 254 | 0 | 298 | 566 | 0 |
| 0.90 | 369 | 353 | 0 | 775 | 261 | 0 | 297 | 574 | 0 |
| 0.95 | 378 | 359 | 0 | 820 | 268 | 0 | 296 | 564 | 0 |
| 1.00 | 388 | 370 | 0 | 893 | 275 | 0 | 298 | 541 | 0 |

The energy row takes the largest of all 38 cycles, the delay and memory cycles included (398.95 fJ at tt, 289.82 fJ at ss_1v08_m40, 574.01 fJ at ff_1v32_125). The clock term, the largest over a run's cycles, was 59.82 fJ at tt, 47.08 fJ at ss_1v08_m40 and 74.08 fJ at ff_1v32_125. No memory decision at 0.6 V was wrong at any of the 21 corners.

The offset rows ran 40 mismatch samples at 0.6 V in the same run.

| corner | offset sigma (mV) | mean (mV) | predicted (mV) |
| --- | --- | --- | --- |
| tt | 2.64 | -0.50 | 2.53 |
| ff_1v32_125 | 2.94 | -0.43 | 4.31 |
| ss_1v08_m40 | 2.58 | -0.55 | 2.36 |

Mean ± 3σ at tt was -8.44 to +7.43 mV. The shrink_input fault failed the row in that run, as it must.

### Against the specification

- Delay, energy and decisions are missed, and they stand on `signoff/pending` with these figures. At 0.6 V the delay is 395.5 ps at tt and 713.7 ps at ss_1v08_m40, against 350 ps, and the row is met at 3 of 21 corners. The energy is 398.95 fJ at tt and 574.01 fJ at ff_1v32_125, against 150 fJ. The notes "Reach study, part 1" to "part 4" record the four attempts at these rows. No row is recorded out of reach (design review R21). On the decide bench as mended in part 4 (design review T6 and T7), signoff gave the same block 572.57 fJ at ff_1v32_125 and the same delay, decisions and memory figures (make test in the clean clone of part 4, 2026-12-20).
- The decisions row is missed at 2 of 21 corners. At ss_1v08_m40 the 0.45 V and 0.5 V decisions don't resolve within the evaluation, and at ss_1v32_m40 -1 mV at 0.45 V decides the wrong way, because the extracted trip point there is past 1 mV. The memory pairs at 0.45 V are missed at the same two corners, which in this run were counted by the stretch row memory_range. The memory row now counts them, so it stands on `signoff/pending` as well. With each input held on a 100 fF capacitor while the latch decides, the block's kickback makes ±1 mV decisions and memory pairs fail at corners where the decide bench has them right. The decisions, memory and delay figures are for inputs driven from a low-impedance source.
- The trip point row is met at 7 of its 9 points (the note "Trip point of the extracted comparator").
- The offset and area rows are met, and so are the memory pairs at 0.6 V and 1.0 V.

### Accuracy of the benches

- The decide bench limits its time step to 20 ps. On the extracted netlist at tt, a step of 2 ps gave a delay 1.0% longer (418.4 ps against 414.3 ps) and an energy 0.7% higher, and 5 ps agreed with 2 ps within 0.1%. These runs were on the first-cut layout of the plain StrongARM, through `yamp.spice`, by a script outside the repository, and were not repeated on the complementary block.
- `tests/test_clock_energy.py` holds the clock term of one cycle against the extracted clk capacitance, each capacitor with the swing of both its ends, plus the gate charge of the clocked devices from a second simulation, within 10%. On the adopted layout it read 55.49 fJ against 57.32 fJ (12.27 fF of wiring, 18.38 fF with its swings, and 21.43 fF of gate charge over VDD in 20 devices), and the gap is mostly the 20 ps step.
- `tests/test_staircase.py` holds the offset search against a staircase of 0.05 mV steps on one mismatch sample (seed 3) of the extracted block, within 0.2 mV. On the adopted layout the search gave -0.93 mV and the staircase -0.90 mV. With the 0.4 um reset switches of the plain StrongARM's first sizing (design review T2), they had given -3.08 and -2.10 mV, which we took to be the memory of the narrow resets.
- `tests/test_sizing_offset.py` holds the predicted sigma at ff_1v32_125 against 24 samples of the extracted offset bench, within a factor of 1.4. On the adopted layout it read 3.05 mV against the predicted 4.31 mV (a ratio of 1.41), and it stands as the listed miss `yamp:miss:offset_prediction`.
- `tests/test_sizing_phases.py` holds part 1's phase model against one decision of the extracted block. The model holds the plain StrongARM at 0.13 um, and on the complementary block it read 931.4 ps against 718.5 ps at ss_1v08_m40, with the phase to P at 260.3 against 116.8 ps, so it stands as the listed miss `yamp:miss:phase_model_comp`.
- These figures are from one pytest run of those tests with `-s` on the working tree of reach study part 3, after the `make test` run above.
