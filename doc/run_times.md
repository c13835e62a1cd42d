# Run times

These times plan the CI budget of the design review's finding R5. No test asserts a time.

## CI on 2 cores

The stage table below was measured on a clean clone of commit 1e9d22e (the complementary StrongARM of reach study part 3), run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on 2026-12-20, so that every process of the run shared two cores of the 8-core machine (Xeon at 2.0 GHz), while no other job ran on those two cores. For its first 20 minutes a second clean clone of the same commit ran on the other six cores, which shared the machine's memory and disk. The run ended with SIGNOFF OPEN and exit status 0 after 1780 s (29.7 minutes), against the 60 minutes that CI may take. The clone on six cores took 1188 s.

| stage | budget | measured on 2 cores |
| --- | --- | --- |
| installs, device data and sizing, schematic netlist, layout, own checks | 8 min | not timed on its own |
| pytest (1135 tests and 17 expected failures) | 4 min | 479 s |
| signoff drc, lvs and pex | 4 min | 39 s |
| decide at 21 corners, offset with 40 samples at 3 corners, trip point at 9 points | 18 min | 832 s |
| faults (8 entries; shrink_input runs the 40 samples of offset_3sigma again at tt) | 12 min | 427 s |
| noise and kickback (stretch) | 4 min | not built |
| classab | 4 min | not built |
| whole run | 60 min | 1780 s |

signoff prints each check's time. Its checks overlap, so the times do not add up to the whole, and the first row is not given. pytest runs over its 4-minute budget, since its tests of the extracted block, the topology study's tests and the sweep's end-to-end test run ngspice on two cores. The complementary block has 80 devices against 44, and its spec stage took 35% longer than the plain block's on commit 929dd7d (620 s). The whole run keeps 30 minutes of slack, so no bench was made faster.

### Earlier 2-core runs

- Commit 929dd7d (the adopted point of reach study part 1, 926 tests): 1353 s; pytest 370 s, spec 620 s, faults 318 s, drc, lvs and pex 41 s.
- Commit e365601 (the sized comparator, 579 tests): 1272 s; pytest 266 s, spec 647 s, faults 321 s. The same `make test` on all 8 cores took 658 s.
- Commit 5aaef48 (the adopted point, 654 tests): 678 s; pytest 152 s, spec 332 s, faults 173 s. The spec and fault runs were half as long as on e365601 on the same two cores. We have not found out why.

### The project's CI

The project's CI reports only a wall time. For four landed submissions it reported 235, 769, 404 and 839 s, where clean clones of the same work on all 8 cores here took 232, 744, 384 and 799 s. So the project's CI ran at about the speed of the 8-core runs here, not of the 2-core runs above. The 2-core table stays the budget, since the 60 minutes are set for a 2-core machine.

## Benches on one thread

| run | wall time |
| --- | --- |
| one decide run (61 ns) on the extracted netlist of the first-cut layout at tt, through `yamp.spice` | 11.0 and 12.9 s |
| the same at ss_1v08_m40 | 8.9 and 11.5 s |
| the same at tt with the step limited to 5 ps and 2 ps | 43.0 and 94.7 s |
| one staircase run (41 cycles) on the extracted netlist of the first-cut layout at tt | 11.7 s |
| one decide run on the extracted netlist of the reach study's adopted point at tt, 61 ns (30 cycles) against 77 ns (38 cycles, with the memory pairs at 0.45 V and 1.0 V), seven runs each, alternating, on a machine shared with other runs | median 11.8 s against 14.0 s |
| the device data of `make sizes` (three corners, six 200-pair Monte Carlo decks) | 17.0 s on one core, 8.3 s on two |

The memory pairs at 0.45 V and 1.0 V (design review R14) lengthened the decide transient by 26%, against the 13% that the review expected, since each common mode takes four cycles of its own. The 2-core table above is measured with the longer bench. The decide bench keeps its 20 ps step, since 2 ps changed the delay by 1.0% and the energy by 0.7% (`doc/strongarm.md`) at eight times the cost.

## First layout

These times were measured on the comparator's first layout (commit a5ccd52, 11.84 x 26.26 um), on the same machine on 2026-12-19, by one `make test` and then three runs of `make time-transient`.

| stage | wall time |
| --- | --- |
| `make test`, whole (netlist, layout, pytest, own checks, signoff, pending list) | 63 s |
| pytest (238 tests, 2 expected failures) | 10.7 s |
| signoff drc | 13.8 s |
| signoff lvs | 1.2 s |
| signoff pex (`parasitics = "rc"`) | 2.2 s |
| signoff faults (5 entries, each with its own layout build) | 25.6 s |
| ten 500 MHz cycles of the extracted netlist at ss_1v08_m40, ngspice on one thread (`make time-transient`) | 17.3, 19.7 and 19.3 s |

The transient covers 21 ns, so the extracted netlist (44 devices, 32 dummy devices, 492 wiring resistors) costs about 0.9 s of one core per simulated ns at ss_1v08_m40. The layout of commit 31036ef took 24.6 s in one run while other jobs shared the machine.

### What followed for the benches

These are projections from the measurements above, not runs.

- The decide bench holds about 30 cycles (the memory pairs, the delay cycles and 24 decisions over the common modes), which is about 55 s of one core per corner. At 21 corners on 2 cores that is about 10 minutes, over the 8 minutes the plan gives it.
- An offset sample that runs a ten-cycle successive-approximation search in one transient costs about 19 s. The 120 samples of offset_sigma then need about 38 core-minutes, or 19 minutes on 2 cores, against a budget of 10.

Both benches must therefore be faster than a plain transient at this step size. Corners and samples are not cut.

### Seen in the probe

The probe alternates +1 mV and -1 mV at 0.6 V common mode. At the end of evaluation in the last two cycles, outp - outn was +0.22 V and -0.07 V, both of the right sign but below VDD/2 (0.54 V). With the hand-written first-cut sizes the comparator doesn't resolve 1 mV within the 1 ns evaluation at ss_1v08_m40. Sizing it is the next change.

## Offset bench

The offset bench runs its whole search in one 26 ns transient, so each sample and each point of the trip-point row costs one transient solve (design review R5). These times were measured on the adopted layout of the trip-point study (attempt 8 in `doc/trip_point.md`, 11.84 x 26.26 um), on the same 8-core machine on 2026-12-19.

| run | wall time |
| --- | --- |
| one offset run at ss_1v08_m40, 0.6 V, ngspice on one thread (three runs through `yamp.spice`) | 5.4, 6.8 and 6.9 s |
| one offset run at tt, 0.6 V | 7.9 s |
| signoff spec, 120 offset samples and the trip point's nine points, all cores | 160 s |
| pytest with the offset tests (310 tests) | 46 s |
| `.ci/run` whole on a clean clone of commit 831953e, with an empty HOME (366 tests, signoff with the 129 offset runs, faults) | 3 min 50 s |

The bench limits the time step to 20 ps, where the run-time probe above used 2 ps; 5 ps and 50 ps gave the same trip points within one search step. The 129 runs of the spec check take about 15 core-minutes, or about 8 minutes on 2 cores, against the 10 minutes that the plan gives the offset rows. This was a projection from the 8-core figures. The 2-core run at the top of this note has since measured the whole spec stage, decide bench included.
