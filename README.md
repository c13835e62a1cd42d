# YAMP

YAMP (Yield-Aware Matched Primitives) is a Python library on `klayout.db` that draws matched analog structures for IHP SG13G2: common-centroid pairs, cross-coupled pairs, pairs with a centre device, dummy rows and guard rings. Current mirrors with ratio arrays are not built yet. Every device comes from the kit's SG13_dev PCells, and the nets between them are drawn by our own router. The first block built with it is a complementary StrongARM latch comparator on sg13_lv at 1.2 V (`designs/strongarm/`).

A block's devices, nets, matched pairs and wiring budget are written once, in its `circuit.toml`, and its device sizes in `sizes.toml`, which the block's sizing code (`designs/strongarm/sizing/`) writes from ngspice runs of the kit's models (`yamp.sizing.devices`) and the point that the reach study adopted. The xschem schematic and the layout are both generated from the two files, so they can't drift apart. Nothing in the repository is a drawn GDS.

## Running it

On a fresh machine with the tools below, these two commands do all the set-up:

```
make signoff    # build the comparator's netlist and layout, then run signoff on them
make test       # build, run pytest, print signoff/pending, then run signoff whole
```

Both install the Python package with its test extra (`pip install -e ".[test]"`) where klayout.db or pytest is missing. CI runs `.ci/run`, which installs the Debian and Python packages it uses and then calls `make test`. The exit status of `make test` is that of signoff, and a pytest failure or a failed own layout check (`make check`) also fails it.

Only `SIGNOFF PASS`, the last line of a signoff run, is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`). Every test run prints that list just before signoff runs, so that the log ends with signoff's verdict on each check and one line with the exit status of pytest, of the own layout checks and of signoff.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | sign-off: DRC, LVS, extraction, the specification table, rebuilt views and faults |
| KLayout 0.30 | layout scripts (`klayout -zz -r`) and `klayout.db` under Python 3.11 |
| xschem | schematic and netlist |
| Magic, Netgen, ngspice | run by signoff for extraction, LVS and benches; ngspice also by the tests, through `yamp.spice` |
| Python 3.11 with pytest | tests |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` |

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` and `KLAYOUT_PATH` for the tools that need them.

## Make targets

| target | does |
| --- | --- |
| `devices` | runs the kit's device data into `build/sizing/devices.json` |
| `sizes` | sizes the adopted point (`designs/strongarm/reach_point.toml`) into `build/sizing/sizes.toml` |
| `reach` | the reach study's sweep from `designs/strongarm/reach_points.toml`: builds, extracts and simulates every point and its optimiser rounds in `build/reach/`, writes `build/reach/report.md` and adopts the best point (`JOBS` workers, default `nproc`) |
| `study` | the topology study (reach study, part 2): every point of `designs/strongarm/study/points.toml` through the decide bench at four corners, and the offset samples of its finalists, in `build/study/` (about 6 minutes with 5 workers) |
| `ledger` | the energy ledger of one decision on the built schematic netlist, on the last extraction and on that extraction without its wiring capacitors, in `build/ledger/` |
| `front` | the joint front of reach study part 4 from `designs/strongarm/study/front.toml` at schematic level, its summary in `tests/cases/front/summary.json` and its plot in `doc/figures/reach_front.png` (about 45 minutes on 7 cores) |
| `joint` | the joint bound's reach table over the calibration points and the front |
| `schematic` | writes `designs/strongarm/strongarm.sch` from `circuit.toml` and `sizes.toml` |
| `netlist` | netlists the schematic with xschem into `build/netlist/strongarm.spice` |
| `views` | copies the built sizes over `designs/strongarm/sizes.toml`, then netlists it and copies the netlist over the committed one |
| `layout` | runs `designs/strongarm/layout.py` to write `build/gds/strongarm.gds` |
| `signoff` | netlist, layout and `signoff run signoff/strongarm.toml` |
| `check` | our own checks on the built GDS (built first only when it is missing): the centroid of each matched pair on its own gates (the NMOS and PMOS input pairs and latch pairs, and the reset, assist and X/Y reset pairs as mirror images), and the guard rings |
| `check-wiring` | each switched node's extracted wiring against its budget in `circuit.toml`, on the netlist that `signoff extract` last wrote (not part of `check` while nodes are over budget) |
| `time-transient` | times ten clock cycles of the extracted netlist at ss_1v08_m40 on one thread (after `make signoff`) |
| `test` | the CI job |
| `clean` | removes `build/` |

The committed sizes and netlist must equal the ones just built, which signoff holds with `[[rebuilt]]`. After a change to the sizing code, the adopted point or the schematic generator, run `make views` and commit the sizes, the schematic and the netlist together with the change. `make reach`, `make study`, `make ledger`, `make front` and `make joint` are not part of CI.

## Repository

| path | contents |
| --- | --- |
| `yamp/` | the library: kit data, devices, placement, primitives, guard rings, router, the connectivity table's reader (`yamp.circuit`), own checks (centroid, guard rings, wiring budget), own ngspice runs (`yamp.spice`), the kit device data (`yamp.sizing.devices`), and the benches' posts (`yamp.benches`) |
| `designs/strongarm/` | connectivity table, sizes, schematic generator, schematic, committed netlist, layout script, benches (decide, offset, and the staircase that a test holds the offset search against) |
| `designs/strongarm/sizing/` | the comparator's sizing relations, the phase model of reach study part 1 and the sweep with the layout in the loop |
| `designs/strongarm/study/` | the topology study: the candidates' netlists, their hand bounds and sized models, floorplan sketches and wiring, the track capacitance of part 1's extraction, the study's points and its runner; part 4's energy ledger, joint front and joint bound |
| `signoff/` | signoff configurations, the locked limits files and `pending` |
| `tests/` | pytest, with `cases/` for inputs we write and `faults/` for planted-bug patches; no test uses a file taken from elsewhere yet, so there is no `fixtures/` folder |
| `doc/` | the comparator's sizing and results, the design review table, run times and study notes (the reach study, the trip point of the extracted block), and `figures/` with the plots of the study, each made by the script its note names |
| `build/` | everything generated (not committed) |
