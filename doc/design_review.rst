Design review findings
======================

The plan of YAMP and the StrongARM comparator was read by three reviewers before any layout existed. Their findings (R1 to R10, and R11 onwards from later readings between the parts of the reach study), the cases of a second reading of the plan (S1 onwards) and the cases found in the project's own runs (T1 onwards) are tracked here with the part of the project that answers each one. A row whose part is not built yet says so, and its open item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The SG13_dev MOS PCell draws every finger as a bare GatPoly stripe and gives each source and drain column its own Metal1, with pins on finger 1 only. A device built from such cells has open gates and an open second source, and LVS fails on every device.
     - high
     - ``yamp.device`` draws, for every two-finger unit, a GatPoly bar joining the gates outside the active area, a poly contact with its Metal1 pad, and a Metal1 strap joining both source columns. The unit exports G, S and D on Metal1. Finger widths lie on the 10 nm grid.
     - ``tests/test_device.py`` (a unit extracted by ``signoff extract`` matches a one-device netlist), and signoff's lvs on the strongarm cell.
   * - R2
     - A common-centroid pattern such as ``DABBAD`` maps A onto A under the block's mirror axis. Routed as a mirror pair, the mirrored P route lands on P again and the router refuses it; routed apart, P and Q get unequal wire and an offset of 1 to 3 mV.
     - high
     - Mirror pairs use antisymmetric patterns (``DAABBD`` / ``DBBAAD``), and ``yamp.array`` refuses any other pattern for a mirror pair. A net of a pair whose units sit on both sides of the axis crosses it once, because a crossing wire can't be its own mirror image. The first net's crossing is Z-shaped, and the second's is its mirror image with the Metal2 run one or two tracks over, so both carry the same metal and vias (T1). The common nets (tail, clk, vss, vdd) are routed as their own mirror images, so they load P and Q alike.
     - ``tests/test_array.py`` (``DABBAD`` refused), the centroid check on the comparator, the swap_fingers fault, and ``tests/test_strongarm_layout.py`` (device layers, the pairs' halves and the common nets mirror about the axis, and each pair's two nets carry equal metal and vias).
   * - R3
     - The join_outputs fault as first planned moved outp's Metal2 onto outn's track before the router's short check, so the layout build stopped with an error and a crash is no catch. Had the check been bypassed, the moved wire would have lain exactly on outn's and no DRC rule could see it.
     - high
     - The fault puts an off-by-one into the shape writer's track-to-coordinate conversion for outp's Metal2 wires, after the occupancy check. Its vias stay on the checked track, so LVS sees outp shorted to outn and DRC sees vias without Metal2 enclosure.
     - The join_outputs fault entries on lvs and drc, and ``tests/test_route.py`` (the unpatched router refuses the same short).
   * - R4
     - At ss, 1.08 V and -40 °C and 0.45 V common mode the NMOS pair carries at most 0.18 uA per um, while P carries at least 0.41 fF per um. P must fall by VDD/2 before an output can, so no width decides within the 1 ns evaluation.
     - high
     - A second input path for low common modes (complementary PMOS pair, or forward body bias in the kit's isolbox) is to be studied at schematic level. Not built yet.
     - Not built yet. The decisions row at ss_1v08_m40 and the reach study's recorded attempts will cover it. In the first attempt (the note "Reach study, part 1", 47 sizings of the plain StrongARM with layout and extraction), no point resolved a 0.45 V decision at ss_1v08_m40. ``strongarm:spec:decisions`` is pending.
   * - R5
     - Running every configuration in ``make test``, and ten 4 ns restarts per offset sample, would take CI far past 60 minutes.
     - high
     - ``make test`` names its one configuration (``signoff/strongarm.toml``); ``make mc500`` is the only way to the 500-sample run. The offset bench searches inside one transient of 26 ns, so a sample costs one transient solve. The decide bench runs all 38 of its cycles in one transient of 77 ns, so a corner costs one solve.
     - The stage times in ``doc/run_times.md``, measured on the runs of the sizing change: the decide bench at 21 corners, the offset rows' 120 samples, the trip point's nine runs and the faults, shrink_input with its 40 samples among them.
   * - R6
     - The energy row integrated v times i at an ideal clock source, which returns on the falling edge what it gave on the rising one, so about 40 fJ of clock energy read as 3 fJ.
     - medium
     - The decide bench's post (``yamp.benches.decide``) adds to the vdd energy of each whole period VDD times the charge that the clock source delivers while clk rises and stays high.
     - ``tests/test_clock_energy.py``: on the extracted netlist at tt, the clock term of one cycle against VDD times the charge of the clk wiring capacitors, each with the swing of both its ends, plus the gate charge of the clocked devices from a second simulation of those devices alone, within 10%. ``tests/test_decide_bench.py`` holds the largest energy and the clock term against records with unequal values in both orders.
   * - R7
     - The kit draws L and W shifts for every instance without area scaling. A schematic with one instance per device and an extracted netlist with several draw different mismatch.
     - medium
     - The schematic writes each device as the extraction sees it, one instance per finger, from ``designs/strongarm/sizes.toml``. The sizing code (``designs.strongarm.sizing.strongarm``) adds to each pair's variance the kit's per-instance L and W draws, divided by the instance count and referred to the input by gm/Id, with the current's sensitivity to L and W taken from ngspice runs of the kit's models (``yamp.sizing.devices``).
     - The netlist test (instance counts equal the layout's units), ``tests/test_sizing_strongarm.py`` (the pair variance against a hand calculation), and ``tests/test_sizing_offset.py`` (the predicted sigma at ff_1v32_125 against 24 mismatch samples of the extracted offset bench, within a factor of 1.4).
   * - R8
     - The noise bench's single-level probit reads the block's own offset as noise.
     - medium
     - The noise bench will run +Vin and -Vin and take the difference of the probits.
     - Not built yet (noise row, stretch).
   * - R9
     - The buffer's common-mode points and 3.63 V corners left the valid range of the hv models and the output swing.
     - medium
     - The locked buffer limits use 0.2 V, VDD/2 and VDD - 0.2 V from each corner's supply, and 2.97 V and 3.30 V supplies.
     - Not built yet (``classab:*`` pending).
   * - R10
     - An offset search pinned at its bound gives sigma = 0 over 40 samples and passes.
     - medium
     - The offset bench's first two cycles hold -50 mV and +50 mV. Where they decide alike, its post ``yamp.benches.offset`` prints no figure and exits with an error, which fails the run.
     - ``tests/test_offset_search.py`` (records whose bound cycles decide alike, either way, are refused), ``tests/test_offset_bench.py`` (a planted 80 mV offset gives no figure), and ``tests/test_staircase.py`` (a staircase of 0.05 mV steps on one mismatch sample of the extracted block agrees with the search within 0.2 mV).
   * - R11
     - Part 1's extracted wiring alone (20.7 fF on each of P and Q, 14 fF on each output, 21.3 fF on the tail and on clk) costs about 157 fJ at ff_1v32_125 before any device, so no candidate of the topology study could show 150 fJ, and one with more nodes would rank worse for its node count alone.
     - high
     - The study runs every candidate with no wiring and with the wiring of its own floorplan sketch (``designs.strongarm.study.wiring``: each node's span in a row plan, times 0.434 fF per um of track measured on part 1's extraction by ``designs.strongarm.study.track``). It splits the energy row's 86 fF into what each candidate's devices leave for wiring, and gives each switched node of the adopted candidate, clk and clkb included, a budget for part 3. The devices of every candidate spend more than the row with no wiring at all, so no budget comes from the energy row, and the budget is set by the decisions row instead (the note "Reach study, part 2", wiring budget).
     - ``tests/test_study.py`` (the sketch of part 1's block holds its drawn track and each of its nodes within a factor of 2 of the extraction, the split by hand, no budget once the devices spend the row), ``tests/test_study_track.py``, and the study's runs with and without wiring. ``tests/test_wiring_budget.py`` reads each switched node's wiring from the netlist that signoff extracts of the part 3 layout (``yamp.check.wiring``, ``make check-wiring``) and fails a node over its budget in ``designs/strongarm/circuit.toml``. Every node is over its budget on that layout, and each stands on ``signoff/pending`` as a ``yamp:miss:wiring_`` row (the note "Reach study, part 3", wiring).
   * - R12
     - Decisions judged only at 0.45 V and 1.0 V miss the crossover near 0.54 V at ss_1v08_m40, where an NMOS and a PMOS pair both sit barely over threshold.
     - high
     - Every study run judges the decisions at every 50 mV step from 0.45 V to 1.0 V at ss_1v08_m40, ss_1v32_m40 and tt, and the hand bounds are taken at the weakest point too (``designs.strongarm.study.bounds``).
     - The decide bench's wrong count by common mode in every record of the study (``designs.strongarm.study.run``), and ``tests/test_study_bounds.py``. The complementary candidates failed exactly there, at 0.45 to 0.55 V at ss_1v08_m40, once wired.
   * - R13
     - A PMOS-input StrongARM is off at 1.0 V and under threshold at 0.6 V at ss_1v08_m40; a latch that resets low reads every cycle wrong in the unchanged decide bench.
     - high
     - The PMOS-input StrongARM is out by its bound, without simulation. The double tail keeps the port contract with output inverters inside the block, counted in delay and energy.
     - ``tests/test_study_bounds.py`` (the bound of the PMOS-input StrongARM: no decision at 1.0 V), and ``tests/test_study.py`` (the double tail decides the whole range at tt through the unchanged decide bench).
   * - R14
     - The memory pairs ran only at 0.6 V, where a second path barely moves, so a weak reset of that path could pass the memory row.
     - high
     - The decide bench adds the memory pairs at 1.0 V and 0.45 V (cycles 30 to 37). ``memory_wrong`` stays the locked memory row's figure at 0.6 V, and ``memory_range_wrong`` counts all three common modes, printed in signoff by the stretch row ``memory_range``, because the locked row names 0.6 V alone and the NMOS-input block can't decide at 0.45 V at the cold slow corners.
     - ``tests/test_decide_bench.py`` (a wrong memory decision at 0.45 V and at 1.0 V counts in the range figure only), signoff's ``memory_range`` at 21 corners, and ``tests/test_study.py``, whose copy of the complementary StrongARM with its second path's reset narrowed to 0.15 um does not fail memory at ss_1v08_m40. That case is the listed miss ``yamp:miss:narrowed_reset_memory``.
   * - R15
     - A dynamic-bias tail on the StrongARM itself starves its latch, since P, Q and the losing output discharge through the pair into the same tail.
     - medium
     - A dynamic-bias tail is studied only on the double tail's first stage, whose latch has its own tail.
     - ``tests/test_study_bounds.py`` (at part 1's P and Q, no capacitor meets both corners on the plain StrongARM, nor on the double tail), and the study's runs of the dynamic-bias double tail.
   * - R17
     - Part 4 maps the front at schematic level with estimated wiring, while the adopted sizes are signed off on part 3's floorplan, whose wiring is two to five times that. Size changes alone moved part 3's trip point by up to 5 mV and gave 11 to 14 wrong decisions a corner, so a front point can lose the low common-mode decisions and the offset margin once it is drawn.
     - medium
     - A front point replaces ``sizes.toml`` only after it is built, extracted and judged on the floorplan that will be signed off: decisions and memory at every corner, the trip point at its nine points and at 0.45 V at ss_1v32_m40, and 40 offset samples at three corners. A point that fails there stays a study point.
     - The adoption record of the note "Reach study, part 4", which ran the front's best complementary point through the sweep on today's floorplan, and signoff on whatever is adopted.
   * - R19
     - A joint bound held only to predict the front within 25% can read up to 25% long, and a long reading would record a row out of reach that a sizing meets. The wiring budget is a ceiling, not a floor, and energy at 0.6 V is not the row's figure, which takes the largest decision.
     - medium
     - The bound (``designs.strongarm.study.joint``) is divided by its largest measured over-read on the points it is held to, takes zero wiring until the floorplan's unrouted floor is extracted, admits every sizing whose input pair's own threshold term meets the offset row, and judges energy on the decision of largest energy.
     - ``tests/test_joint.py`` (the model within 25% of each calibration and front point that decides every input, the shaded bound never reading one of them long, the shading taking the largest over-read in either order, the offset condition just past 4 mV refused), and the reach table of the note "Reach study, part 4".
   * - R21
     - Part 3 recorded delay and energy out of reach because its candidates spent 350 to 640 fJ with no wiring and none came under 541 ps. Those were the figures of the points it tried, not floors. Runs outside the project found plain StrongARMs with no wiring at 328 ps at ss_1v08_m40 and at 133 fJ at 0.6 V (180 fJ at 1.0 V).
     - high
     - Part 3's out-of-reach claims are withdrawn, and each pending row states its best figure of all the attempts. Part 4 splits the energy by branch with a ledger of its own, reproduces the two outside points, maps the joint front, and records a row out of reach only where the shaded joint bound puts every sizing of every candidate past its limit while the decisions row holds.
     - ``tests/test_ledger.py`` (the branches add to the decide bench's energy within 3%, a branch left out fails, one known capacitor within 5%), the two outside points in ``tests/cases/front/summary.json``, ``tests/test_front.py``, and the record table of the note "Reach study, part 4".
   * - S1
     - With an SR latch on the outputs, the outputs hold the last decision through reset. An unresolved decision after a correct one at full swing then counts as correct, and the delay measure can cross VDD/2 on the wrong edge.
     - medium
     - The block's outputs are the resetting outp and outn of the StrongARM itself; any SR latch stays outside the block. The decide bench counts a decision as wrong unless both outputs were at least 0.9 VDD just before its clock edge, and a delay only when it ends within the evaluation.
     - ``tests/test_decide_bench.py`` (a reset level just under 0.9 VDD counts wrong and one just over counts right; a delay of 986 ps is none and one of 984 ps counts).
   * - T1
     - The extracted netlist of the first layout tripped at -1.2 mV at tt and -2.5 mV at ff_1v32_125 at 0.6 V common mode, and at -7 to -9.5 mV at 1.0 V, with mismatch off, while the schematic trips within 0.05 mV. Each pair's second net crossed the axis one track off its partner with Metal3 jogs, so inn carried 1.14 um more Metal3 and two more Via2 than inp, and the crossings saw different neighbours. At 1.0 V, 0.1 fF between clk and one output alone moves the trip point by 4.9 mV.
     - high
     - The first net of a pair crosses in a Z, whose legs leave the Metal2 run in opposite directions. The second net's crossing is its mirror image with the run one or two tracks over, so its legs are shortened and lengthened alike and both nets carry the same metal and vias. The crossing row is the one whose two runs are surrounded most alike, nets routed later pay a high price to run on the two tracks beyond each run, and the common nets are routed first. Port labels of a pair sit at mirror points, and those of the common nets on the axis. The attempts and their figures are in ``doc/trip_point.md``.
     - The row ``trip_point`` in ``signoff/strongarm.toml`` (the offset bench with mismatch off at tt, ff_1v32_125 and ss_1v08_m40, at 0.45, 0.6 and 1.0 V), ``tests/test_trip_point.py`` (plain transients 0.1 mV either side of the searched figure decide opposite ways), and ``tests/test_strongarm_layout.py`` (equal metal and vias on every pair). The row binds, and while it is missed at some points it stands on the pending list as ``strongarm:spec:trip_point``.
   * - T2
     - The sizing code first chose the reset switches from an RC estimate of each node's settling within the low phase. It accepted 0.4 um and later 0.5 um fingers on the output resets, and with those the schematic decided +1 mV the wrong way right after -1 mV at 1.0 V common mode at tt, and at 0.95 and 1.0 V at ss_1v08_m40, while the same block with 1.0 um output resets decided every such cycle right.
     - medium
     - The least-width search of ``designs.strongarm.sizing.strongarm`` holds the reset switches at 1.0 um fingers, with the reason beside the value. Neither of the sizing relations covers them. The reach study's candidates take resets from 0.8 um (T4), and its sweep judges every point by the decide bench.
     - The decisions and memory rows of the decide bench at every corner, which step the common mode by 50 mV from one decision pair to the next, and ``tests/test_staircase.py``, whose staircase on the extracted block with those resets found the trip point 1 mV from the search's.
   * - T3
     - The kit's PCell library writes a preprocessed copy of a module under a fixed name in the temporary folder and deletes it after loading. Layouts built at the same time by the reach study's sweep overwrote and deleted each other's copy, and two of the first round's points failed with a missing file.
     - low
     - Each sweep worker runs KLayout with ``TMPDIR`` in its own run folder (``designs.strongarm.sizing.sweep``).
     - The sweep of the reach study, whose 47 points built on 7 workers with no failure after the change. No test repeats the race.
   * - T4
     - The phase model of the reach study has no reset phase and no phase for the losing output's recovery through the PMOS latch. Points that it ranked well, with 0.5 um output resets or 0.5 um latch PMOS fingers, went wrong at ss_1v08_m40: delay cycles unresolved within the evaluation, wrong memory decisions, and wrong decisions from 0.6 V up after -1 mV.
     - medium
     - The model's candidates take resets from 0.8 um, while the optimiser's neighbours may step lower. The sweep keeps a point only if its memory decisions and its decisions from 0.6 V up are right at all three of its corners, judged on the extracted block, and signoff holds the adopted point's at all 21 corners.
     - ``tests/test_sizing_sweep.py`` (a point just past each kept row fails it), ``tests/test_sizing_phases.py`` (no candidate reset under 0.8 um), and the memory and decisions rows of signoff at every corner on the adopted point.
   * - T5
     - A probe on 4f56cc2 drew each latch pair's two rows alike, ``DABD`` over ``DABD`` and ``DBAD`` over ``DBAD``, for the NMOS and for the PMOS latch. Each row is antisymmetric, so the pattern rule accepted all four. All four passed ``make check`` and signoff's drc, and the one also run through lvs passed it, because the centroid check judged only the input pair. Both latch pairs hang on outp and outn, so a check that took the gates of both kinds on those nets together could also see a swap in one latch cancelled by a swap in the other.
     - medium
     - ``make check`` runs the centroid check (``yamp.check.centroid``) on every matched pair, each judged on its own gates. The input pair and the two latch pairs are named by their gate nets and their device kind. The reset pairs of P and Q and of the outputs share clk, so each device is named by its drain net, and the pair is judged as mirror images about the axis, since one unit a side can't share a centroid. P and Q carry no label, because signoff's RC extraction makes every label a port, and labels on P and Q changed the extracted resistor networks of P, Q and the tail and moved the trip point at tt and 1.0 V from +0.15 to +1.22 mV (the note "Trip point of the extracted comparator", section "Labels on inner nets"). The check names them instead as the drain nets of the input devices (``nmos@inp`` and ``nmos@inn``).
     - ``tests/test_check_centroid.py`` (a latch pair just past 5 nm fails alone while the other passes, opposite shifts of the two latches fail in both orders although they cancel when both kinds are taken together, a mirror pair at and just past the limit, drains named through the input gates, a missing label and an unreadable GDS fail), ``tests/test_strongarm_centroid.py`` (the block with either latch drawn with its rows alike, or both in opposite senses, fails ``make check-centroid`` on exactly those pairs), and the swap_latch_n and swap_latch_p fault entries.
   * - T6
     - The decide bench integrated the clock source's charge from the rising edge itself. ngspice's integral then dropped the edge's first time step, so the clock term read about 4% low in most cycles and up to three quarters low in the last memory cycles (on the schematic at tt, 11.5 fJ in cycle 37, where the new window reads 42.2 to 45.1 fJ in every cycle). The energy ledger's first runs showed it, since its clock branch differed from cycle to cycle where the clk capacitance does not.
     - medium
     - The clock charge is integrated from 100 ps before the rising edge to 100 ps before the falling one, where clk is flat. On the extracted block at ff_1v32_125, windows with their ends anywhere in those flat parts gave the same charge within 0.05 fC, and so did differences of ngspice's integral of the whole run.
     - ``tests/test_decide_bench.py`` (the deck's windows, and on the schematic at tt every cycle's clock term within 10% of the largest).
   * - T7
     - The decide bench's sweep took +1 mV then -1 mV at every common mode, and its delay and memory cycles alternate too, so a comparator whose reset leaves it toggling decides every cycle of the bench right. Part 4's reproduction of the fastest point found outside the project (pair 38 x 0.2 um, 0.3 um resets of P and Q) is one: with +1 mV held at 0.6 V at ss_1v08_m40 it decides +, then -, and the bench read it as 367 ps with no wrong decision.
     - high
     - Each common mode of the sweep takes its two decisions in the order opposite to the one before, so a sign repeats at every step. The same point then gets 13 decisions wrong at ss_1v08_m40 and 6 at tt.
     - ``tests/test_decide_bench.py`` (a record that toggles through the sweep gets 12 of its 24 decisions wrong), and the front of the note "Reach study, part 4", run on the new sequence.
   * - T8
     - Inputs held on 100 fF take the block's kickback, and an SR latch on the outputs adds memory: decisions fail that the bench passes.
     - medium
     - "StrongARM comparator" states the bench's conditions.
     - None; the kickback row is pending.
