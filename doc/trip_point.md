# Trip point of the extracted comparator

With mismatch off, the schematic of the comparator trips within 0.05 mV of zero, because both halves are alike by construction. The extracted block trips where its wiring makes the two halves differ. We hold this figure within ±0.2 mV at tt, ff_1v32_125 and ss_1v08_m40, at common modes of 0.45, 0.6 and 1.0 V (the row `trip_point` in `signoff/strongarm.toml`). Signoff measures the figure on every run, and the row binds. While it is missed at some points, it stands on the pending list as `strongarm:spec:trip_point`. Once all nine points are met, the row comes off the list and any later miss fails CI.

## Measurement

The offset bench (`designs/strongarm/benches/offset.sp`) finds the trip point in one 26 ns transient. Cycle 1 holds −50 mV and cycle 2 holds +50 mV, and the two must decide opposite ways, otherwise no figure is printed (design review R10). Cycles 3 to 12 are a successive-approximation search from 0 V with a first step of 25 mV, halved every cycle, so the last interval is 0.1 mV wide. Each decision is the sign of outp − outn sampled at the end of evaluation. The post `yamp.benches.offset` checks that every recorded input follows from the decisions before it and prints `offset_mv`, the middle of the last interval.

At ss_1v08_m40 and 0.45 V the latch has not taken over by the end of evaluation. Its outputs then still follow the gate coupling from P and Q, and their difference has the opposite sign to the input. The bench takes the sense of the decision from the +50 mV cycle, and the post says so in its output.

The figure was checked in these ways:

- A plain transient 0.1 mV below and 0.1 mV above the searched figure, on the extracted netlist at tt and 0.6 V, decides opposite ways (`tests/test_trip_point.py`).
- An ideal source of +3 mV or −3 mV in series with the inp gate of the schematic gives a figure within 0.15 mV of the planted shift, the sign follows when inp and inn are swapped, and 80 mV gives no figure (`tests/test_offset_bench.py`).
- At tt, 0.6 V and 1.0 V and at ff_1v32_125, 0.6 V, runs with a time step of 5 ps, 20 ps and 50 ps, and with reltol = 1e-4, agreed within one search step of 0.1 mV. These runs were made by hand on the netlist of attempt 5 below and are not part of CI.

## What the wiring adds

Each pair (inp/inn, P/Q, outp/outn) is routed as a mirror pair. Outside the places where a net crosses the axis, the two nets are exact mirror images, so only the crossings and what surrounds them can make the halves differ. We measured how much one capacitor adds, on the schematic at tt, with the same bench.

| 0.1 fF added between | trip point at 0.6 V | at 1.0 V |
| --- | --- | --- |
| clk and outn | +0.78 mV | +4.9 mV |
| outn and Q | −0.59 mV | −2.44 mV |
| outn and P | −0.20 mV | −1.66 mV |
| outn and vdd, or outn and vss | +0.20 mV | +1.27 mV |
| clk and P | +0.49 mV | +1.07 mV |
| P and vss, or inp and P | +0.29 mV | +0.59 mV |
| tail and P | +0.20 mV | +0.29 mV |
| clk and inp, or outn and outp | 0 | 0 |

The latch-side nets weigh most at 1.0 V, because the input pair's gain before the latch takes over is lowest there. So ±0.2 mV at 1.0 V needs the clock's coupling to the two outputs matched within about 4 aF, and their other couplings within about 15 aF. At ss_1v08_m40 and 0.45 V, 0.01 fF between clk and outn moves the figure by −0.59 mV, so ±0.2 mV there needs the clock coupling matched within about 3 aF.

## Attempts

Every attempt keeps the devices and the floorplan of the first layout. Each figure below was measured with the offset bench through `yamp.spice` (one run folder and one thread a run), on the netlist that `signoff extract signoff/strongarm.toml` wrote for that attempt's layout. The script that ran the nine points was not committed. Figures are in mV, at 0.45, 0.6 and 1.0 V common mode.

| attempt | what changed | tt | ff_1v32_125 | ss_1v08_m40 |
| --- | --- | --- | --- | --- |
| 0 | the first layout (af66546): each pair's second net crosses one track off its partner, with Metal3 jogs | −0.54, −1.22, −6.98 | −1.51, −2.49, −9.52 | +3.47, −0.54, −9.42 |
| 1 | Z-shaped crossings: the partner's run one track over, legs shortened and lengthened alike, so both nets carry equal metal and vias; the outer track beside each run kept free | −0.05, +0.15, +2.59 | −0.44, −0.44, +0.15 | −0.15, +0.34, +8.15 |
| 2 | port labels at mirror points, and vdd, vss and clk on the axis | +0.34, +0.73, +6.49 | +0.63, +1.03, +5.52 | −2.69, +0.54, +11.47 |
| 3 | the crossing row chosen by how alike the two runs are surrounded; two outer tracks kept free | −0.34, −0.54, −0.44 | −0.63, −0.83, −0.63 | −1.32, −0.34, +0.44 |
| 4 | tail, clk, vss and vdd routed before the pairs, so that the choice sees them | +0.05, +0.15, +0.73 | +0.15, +0.24, +0.93 | −3.76, +0.05, +0.73 |
| 5 | the partner's run one or two tracks over, each half of the crossing searched once | −0.15, −0.24, −0.15 | −0.24, −0.34, −0.34 | −4.35, −0.15, −0.15 |
| 6 | as 5, with other nets mapped through the mirror when the surroundings are compared (rejected) | +0.15, +0.24, +0.83 | +0.24, +0.34, +0.73 | −2.00, +0.24, +0.63 |
| 7 | as 5, with the pairs routed in the order inp/inn, P/Q, outn/outp (rejected) | +0.15, +0.15, +0.44 | +0.15, +0.24, +0.44 | −1.32, +0.15, +0.24 |
| 8 | as 5, without the first pass that kept crossings two nodes off other nets' landings; a crossing that would shut a landing is refused instead (adopted) | +0.05, +0.15, +0.24 | +0.15, +0.15, +0.24 | −3.37, +0.05, +0.24 |
| 9 | as 8, with lateral Metal2 neighbours weighted above crossings when the surroundings are compared (rejected) | +0.15, +0.24, +0.73 | +0.24, +0.34, +0.73 | −2.49, +0.15, +0.63 |

After attempt 8, the router was mended where a crossing's path doubled back along one of its own legs, which could leave the second net open or with a dead stub (cases in `tests/test_route.py`). The comparator's crossings do not double back, and its nine figures came out the same. The tracks beside each run were then made dearer for nets routed later instead of barred to them, because the bar left the layout of the swap_fingers fault with no route for Q. The comparator's extracted netlist came out the same.

Attempt 2 made things worse, but it was kept. A port's label is where the bench drives the net, so labels off the mirror points make the halves differ by construction. In attempt 0 the off-axis labels happened to cancel part of the crossing's imbalance.

Attempt 6 was rejected on analysis as well as on its figures. B's run sees the mirror image of whatever A's side holds one or two tracks over, so the surroundings of the two runs must be compared net for net as they are, without mapping.

The adopted layout's figures at the nine points are in signoff's table of each run (`build/signoff/strongarm/spec/table.md`, row `trip_point`).

## On the sized block

The sizing change (`doc/strongarm.md`) kept the router and the floorplan of attempt 8 and widened the input and latch pairs. Signoff's run of `make test` on commit 53fefdc gave these figures, in mV at 0.45, 0.6 and 1.0 V:

| corner | figures |
| --- | --- |
| tt | +0.05, −0.05, −0.15 |
| ff_1v32_125 | −0.05, −0.15, −0.24 |
| ss_1v08_m40 | −0.34, +0.05, −0.05 |

Seven of the nine points are met. The two misses are at ff_1v32_125, 1.0 V (one search step out) and at ss_1v08_m40, 0.45 V, where the block still decides nothing within the evaluation.

## On the reach study's points

The reach study (the note "Reach study, part 1") measured the nine figures on every sweep point that kept its other rows, and keeps a point only where at least 7 are met, as on the sized block above. Points with six input units a side met only 2 to 3, with figures of about −0.5 mV at tt and 1.0 V. The adopted point keeps the sized block's floorplan, and signoff's run of `make test` on it gave these figures, in mV at 0.45, 0.6 and 1.0 V:

| corner | figures |
| --- | --- |
| tt | +0.05, +0.05, +0.15 |
| ff_1v32_125 | +0.05, +0.05, +0.34 |
| ss_1v08_m40 | −1.71, +0.05, −0.05 |

Seven of the nine points are met, and the misses are at the same two points as before.

## Labels on inner nets

A label on a net is more than a name to the extraction. Signoff's RC extraction makes every label in the top cell a port (`port makeall` in its Magic script) before Magic's resistance extraction (`extresist`) runs. While the centroid check of the reset pairs was written (design review T5), P and Q were labelled at mirror points on their Metal2, and `make test` was run on that working tree, beside one on 4f56cc2 without the labels. The extracted capacitors came out the same, but the resistor networks of P, Q and the tail did not. Summed over each net, P's and Q's resistors fell from 9063 to 1172 Ω, and the tail's, which carries no label, rose from 1444 to 11820 Ω. LVS still passed. The nine figures, in mV at 0.45, 0.6 and 1.0 V, moved as below, and decisions went wrong at 20 corners instead of 10.

| corner | without labels on P and Q | with them |
| --- | --- | --- |
| tt | +0.05, +0.05, +0.15 | +0.15, +0.34, +1.22 |
| ff_1v32_125 | +0.05, +0.05, +0.34 | +0.34, +0.44, +1.42 |
| ss_1v08_m40 | −1.71, +0.05, −0.05 | −2.00, +0.24, +0.83 |

Both netlists were then run through the offset bench at tt with `yamp.spice`, and they gave the figures of the table at 0.6 and 1.0 V again. With every resistor of both netlists set to 1 mΩ, both tripped at +0.15 mV at 0.6 V and +0.34 mV at 1.0 V, so the difference lies in the resistor networks and in what hangs on them. Between any two device terminals of a net, the effective resistance of the two networks agrees within 0.5 Ω. What moved is where the capacitors sit. The extraction splits each net's coupling to another net into equal capacitors on four nodes of the net's network (P's 3.7 fF to clk as four of 0.93 fF, in both netlists), and the labels moved those nodes by tens of ohms along the network. The tail's nodes moved as well, although the tail carries no label.

The labels were taken out again, and the check names P and Q through the input devices instead. So the extracted trip point depends on where the extraction puts a net's capacitor nodes, which follows the ports and not the geometry alone, by about 1 mV at 1.0 V on this block. A floorplan change that adds or moves a label must be judged on its extracted figures like any other layout change. Which of the two networks is nearer the silicon was not found out.

## On the complementary block

Part 3 of the reach study replaced the block with the complementary StrongARM (the note "Reach study, part 3"). It has four pairs of nets to route as mirror pairs (inp/inn, outp/outn, P/Q and X/Y) and six common nets (clk, clkb, tail, tp, vdd, vss), and every differential net of a common-centroid pair reaches both sides of the axis, so each pair crosses it. The figures below are in mV at 0.45, 0.6 and 1.0 V, on part 3's starting sizes, each from the offset bench through `yamp.spice` on the netlist that `signoff extract` wrote for that layout. The scripts that built the variants and ran the nine points are not committed.

| attempt | routing order | tt | ff_1v32_125 | ss_1v08_m40 |
| --- | --- | --- | --- | --- |
| 0 | the plain block's order with the new nets added: tail, tp, clk, clkb, vss, vdd, then inp/inn, outn/outp, Q/P, X/Y | −1.61, +0.44, −0.63 | −1.32, +0.24, −0.63 | −1.42, +0.34, −0.93 |
| 1 | as 0 with Y leading its pair | +2.00, +0.34, −0.63 | +1.90, +0.54, −0.73 | +1.51, +0.24, −0.93 |
| 2 | as 0 with X/Y routed first | −1.42, +0.63, −0.34 | −1.12, +0.54, −0.34 | −1.22, +0.44, −0.93 |
| 3 | as 0 with clkb routed after vdd | +0.05, −0.93, −2.59 | +0.05, −0.83, −2.59 | −0.05, −0.83, −2.49 |
| 4 | clk, clkb, tail, tp, vss, vdd, then P/Q, inp/inn, outp/outn, X/Y (adopted) | −0.44, +0.15, −0.15 | −0.24, +0.15, −0.15 | −0.34, +0.15, −0.63 |
| 5 | as 4, each pair crossing the axis a second time with the other net leading (rejected) | +1.90, +0.44, +0.24 | +3.17, +1.61, +0.83 | +1.03, −0.05, −0.24 |

Attempt 0 was also run by signoff, which gave the same nine figures. Attempts 1 to 3 are three of six hand orders, and attempt 4 is the best of 13 random orders that routed out of 20 drawn (seven left a net without a way). Across those 20 orders the largest of the nine figures ranged from 0.63 to 9.23 mV. Attempt 4 meets 5 of the 9 points. In attempt 5 only X and Y took a second crossing, because the other pairs' second crossings ran on metal that they already held, and X and Y's moved the 0.45 V figures by 2 to 3 mV the wrong way.

The X/Y crossing weighs most at 0.45 V, where the PMOS pair decides. In attempt 0 the extraction put 0.49 fF between clkb and X against 0.13 fF between clkb and Y, and clkb falls by VDD when evaluation starts while X and Y are reset low. Making Y lead its pair (attempt 1) moved the 0.45 V figure from −1.6 to +2.0 mV. At the cold corners at 1.32 V, the 0.45 V figure of attempt 4 is past 1 mV, so signoff counts −1 mV at 0.45 V wrong there (the decisions row, on `signoff/pending`).

The routing order is a weak handle. A change of sizes moves the crossings, and the reach study's sweep keeps a point only where at least 5 of the 9 points are met, as on the starting layout. The crossing channel of the next section is still the next attempt.

## What is left

- On the layout of attempt 8, at 1.0 V and at ff_1v32_125, 0.6 V the figure lay one or two search steps outside the limit. The largest differences left in the extracted netlist of attempt 8 were tail−P against tail−Q (0.11 fF), clk−P against clk−Q (0.03 fF) and clk−inp against clk−inn (0.10 fF, which moves nothing with ideal input sources). The tail difference alone accounts for about 0.2 to 0.3 mV.
- At ss_1v08_m40 and 0.45 V the block decides nothing within the evaluation (design review R4). The figure there reads clock feedthrough, and matching it within 3 aF is out of reach for crossings that can't be exact mirror images. The second input path of the reach study changes this point, and the figure will be measured again on that layout.
- A pair can't cross its own mirror axis as an exact image, since the two runs would overlap. A crossing channel in the floorplan, with nothing but the two runs between two quiet tracks, is the next attempt for the remaining points.
