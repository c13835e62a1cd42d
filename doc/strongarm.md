# StrongARM comparator

The comparator is an NMOS-input StrongARM latch on sg13_lv at 1.2 V. Clock low resets P, Q and both outputs to VDD through four PMOS switches. Clock high turns on the tail, the input pair discharges P and Q, the latch NMOS pair then pulls the outputs, and the PMOS cross-coupled pair regenerates. The outputs are the resetting outp and outn of the latch itself.

## Sizes

The sizes below are those of `designs/strongarm/sizes.toml`, which `make sizes` writes from the point that the reach study adopted (see the note "Reach study, part 1"). Every device is built from two-finger units, and each finger is its own instance in the schematic, as the extraction sees it. All gates are 0.13 um long.

| device | role | units | finger (um) | W (um) |
| --- | --- | --- | --- | --- |
| M0 | tail | 2 | 2.0 | 8.0 |
| M1, M2 | input pair | 4 each | 3.85 | 30.8 each |
| M3, M4 | latch NMOS | 2 each | 2.0 | 8.0 each |
| M5, M6 | latch PMOS | 2 each | 1.2 | 4.8 each |
| M7, M8 | reset of P, Q | 1 each | 0.5 | 1.0 each |
| M9, M10 | reset of outn, outp | 1 each | 0.8 | 1.6 each |

The layout draws each pair in two rows, so the input and latch pairs take an even unit count, and the reset row holds one unit a device. The layout is 11.84 x 32.14 um (380.5 um2).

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

The block is now sized from the point that the reach study's sweep adopted (`designs/strongarm/reach_point.toml`). That point was chosen on the extracted block's delay at ss_1v08_m40 and energy at ff_1v32_125, among the points that keep the offset target, the area, the memory and upper decisions and the trip point. It differs from the least-width search's sizes only in the tail (2.0 um fingers for 2.4 um) and the resets. The sizing code sets the point's widths and unit counts, predicts its offset and noise, and refuses it if the predicted offset is over 3.5 mV at a sizing corner. Forty samples estimate a sigma to about 11%, so the prediction is held that far under the 4 mV limit. Noise is predicted and not held, because its row is a stretch one.

The reset switches are 0.5 um on P and Q and 0.8 um on the outputs. With 0.5 um output resets the decide bench decided +1 mV the wrong way right after -1 mV at 0.95 and 1.0 V at ss_1v08_m40 (design review T2), and the reach study's candidates start at 0.8 um (T4). The 0.5 um reset of P and Q came from the sweep's last rounds, and signoff holds its memory and decisions at every corner.

| corner | predicted offset sigma (mV) | σpre (mV) | σlatch (mV) | G | predicted noise (uV rms) | integration (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.77 | 2.67 | 6.65 | 8.7 | 279 | 35.3 |
| ff_1v32_125 | 3.50 | 2.85 | 8.37 | 4.1 | 454 | 11.6 |
| ss_1v08_m40 | 2.78 | 2.75 | 6.47 | 16.8 | 179 | 130.6 |

## Decide bench

The decide bench (`designs/strongarm/benches/decide.sp`) runs 38 cycles of the 500 MHz clock in one transient of 77 ns. Each cycle's input is set during reset, 0.3 ns after the falling clock edge.

| cycles | common mode (V) | input (mV) | judged by |
| --- | --- | --- | --- |
| 0 to 3 | 0.60 | -100, +1, +100, -1 | memory and memory_range rows |
| 4, 5 | 0.60 | +1, -1 | delay row |
| 6 to 29 | 0.45 to 1.00 in 50 mV steps, two cycles each | +1, -1 | decisions row, datasheet points |
| 30 to 33 | 1.00 | -100, +1, +100, -1 | memory_range row |
| 34 to 37 | 0.45 | -100, +1, +100, -1 | memory_range row |

A memory pair is a 1 mV decision right after a 100 mV one of the opposite sign (cycles 1, 3, 31, 33, 35 and 37). The memory row counts only the pairs at 0.6 V, as its locked text says. The stretch row memory_range counts all six, and the post also prints them by common mode (`memory_wrong_cm450`, `memory_wrong_cm600`, `memory_wrong_cm1000`), so that the reset of a second input path is seen at both ends of the range (design review R14). A decision is wrong unless both outputs were at least 0.9 VDD just before the clock rose and |outp - outn| reached VDD/2 with the input's sign at the end of evaluation. The energy row takes the largest energy of all 38 cycles.

## Results

These figures are from the signoff run of `make test` on the reach study's adopted point (2026-12-20, 8 cores, the working tree that became the study's commit), on the extracted netlist (`parasitics = "rc"`). The per-common-mode points are the decide bench's datasheet lines in that run's `spec/decide/<corner>/post.log`. A delay is the slower of +1 mV and -1 mV, and an energy the larger. "None" is a common mode where a decision didn't resolve within the evaluation.

| cm (V) | tt delay (ps) | tt energy (fJ) | tt wrong | ss_1v08_m40 delay (ps) | ss_1v08_m40 energy (fJ) | ss_1v08_m40 wrong | ff_1v32_125 delay (ps) | ff_1v32_125 energy (fJ) | ff_1v32_125 wrong |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.45 | none | 233 | 2 | none | 74 | 2 | 404 | 384 | 0 |
| 0.50 | 658 | 289 | 0 | none | 123 | 2 | 333 | 392 | 0 |
| 0.55 | 482 | 297 | 0 | none | 186 | 2 | 285 | 397 | 0 |
| 0.60 | 394 | 303 | 0 | 927 | 213 | 0 | 255 | 402 | 0 |
| 0.65 | 346 | 308 | 0 | 772 | 233 | 0 | 235 | 409 | 0 |
| 0.70 | 318 | 316 | 0 | 710 | 240 | 0 | 222 | 417 | 0 |
| 0.75 | 302 | 322 | 0 | 687 | 245 | 0 | 214 | 424 | 0 |
| 0.80 | 293 | 328 | 0 | 686 | 250 | 0 | 208 | 431 | 0 |
| 0.85 | 291 | 334 | 0 | 700 | 255 | 0 | 205 | 439 | 0 |
| 0.90 | 290 | 341 | 0 | 731 | 261 | 0 | 205 | 447 | 0 |
| 0.95 | 294 | 347 | 0 | 772 | 266 | 0 | 206 | 455 | 0 |
| 1.00 | 305 | 355 | 0 | 858 | 271 | 0 | 207 | 462 | 0 |

The clock term, the largest over a run's cycles, was 74.23 fJ at tt, 59.01 fJ at ss_1v08_m40 and 91.74 fJ at ff_1v32_125. No memory decision was wrong at any of the 21 corners.

The offset rows ran 40 mismatch samples at 0.6 V in the same run.

| corner | offset sigma (mV) | predicted (mV) |
| --- | --- | --- |
| tt | 2.88 | 2.77 |
| ff_1v32_125 | 2.88 | 3.50 |
| ss_1v08_m40 | 2.82 | 2.78 |

Mean ± 3σ at tt was -8.35 to +8.94 mV. Under the shrink_input fault it was -23.87 to -5.88 mV in that run, so the fault fails the row.

### Against the specification

- Delay, energy and decisions are missed, and they stand on `signoff/pending` with these figures. At 0.6 V the delay is 394 ps at tt and 927 ps at ss_1v08_m40, against 350 ps. The energy is 355 fJ at tt and 462 fJ at ff_1v32_125, against 150 fJ. The note "Reach study, part 1" shows that the plain StrongARM can't meet either row with its offset held, and records this as the first attempt. The note "Reach study, part 2" records the second, at schematic level.
- With the memory pairs at 0.45 V and 1.0 V added to the decide bench, the energy row's largest cycle became a 1.0 V memory cycle, and `make test` on 2026-12-20 (8 cores) gave 370.50 fJ at tt and 473.71 fJ at ff_1v32_125 on the same block. The table above is from the 30-cycle bench. The stretch row memory_range is missed at 11 of 21 corners in that run, at 0.45 V wherever 0.45 V does not resolve, and at 1.0 V at ss_1v08_m40, ss_1v08_125 and fs_1v08_125.
- The low end of the common-mode range isn't decided at ss_1v08_m40 (design review R4), and at tt the 0.45 V decisions don't resolve within the evaluation.
- The offset, memory (0.6 V) and area rows are met.

### Accuracy of the benches

- The decide bench limits its time step to 20 ps. On the extracted netlist at tt, a step of 2 ps gave a delay 1.0% longer (418.4 ps against 414.3 ps) and an energy 0.7% higher, and 5 ps agreed with 2 ps within 0.1%. These runs were on the first-cut layout, through `yamp.spice`, by a script outside the repository.
- `tests/test_clock_energy.py` holds the clock term of one cycle against the extracted clk capacitance, each capacitor with the swing of both its ends, plus the gate charge of the clocked devices from a second simulation, within 10%. On the sized layout it read 78.60 fJ against 81.03 fJ (21.31 fF of wiring, 33.58 fF with its swings, and 22.69 fF of gate charge over VDD), and the gap is mostly the 20 ps step.
- `tests/test_staircase.py` holds the offset search against a staircase of 0.05 mV steps on one mismatch sample (seed 3) of the extracted block, within 0.2 mV. On the sized layout the search gave -2.49 mV and the staircase -2.52 mV. With the 0.4 um reset switches of the first sizing (design review T2), they gave -3.08 and -2.10 mV. We take that to be the memory of the narrow resets, since the same seed agreed once they were 1.0 um.
- `tests/test_sizing_offset.py` holds the predicted sigma at ff_1v32_125 against 24 samples of the extracted offset bench, within a factor of 1.4. It read 3.25 mV against the predicted 3.50 mV.
- These three figures are from one pytest run of those tests on commit e365601, on the layout of the least-width search's sizes. In the `make test` run on the adopted point, the clock and staircase tests passed without printing their figures. The offset test read 2.32 mV against 3.50 mV (a ratio of 1.51), and it stands as the listed miss `yamp:miss:offset_prediction`, while signoff's 40 samples in the same run gave 2.88 mV. Why the 24 samples read lower than on the earlier layout was not run down. The relation takes the input device with its source grounded, and the narrower tail lets the tail node rise, which is one candidate.
- `tests/test_sizing_phases.py` holds the reach study's phase model against one decision of the extracted block (see the note "Reach study, part 1").
