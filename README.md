# Translinear layout library for IHP SG13G2

A compact library of matched layout parts for bipolar translinear circuits on IHP SG13G2, written as
Magic Tcl procedures with parameters, and the blocks built from it. The first block is the balanced
log-domain low-pass section of the thesis "Log-Domain Filter Design" (sections 5.1 and 5.2). Its
seventh-order equiripple filter, a cascade of such sections, stands at schematic level
(`doc/cascade.rst`); its boost, gain control and layout come next.

## Primitives

| procedure | draws | parameters |
|---|---|---|
| `tl::quad` | four npn13G2 devices A to D in a common-centroid grid, dummy units at the row ends | `-nx` (1 to 10), `-units` per device (even), `-rows` (by default the squarest array), `-nets`, `-dummies`, `-form` (`dense` by default, or `channel`), `-keep` (one device with fewer units, its other places given to another device) |
| `tl::pair` | cross-coupled npn13G2 pair, each base on the other's collector, emitters joined, interdigitated with dummies | `-nx`, `-units {P N}` (the emitter-area ratio), `-rows`, `-nets {CP CN E}`, `-dummies`, `-form` |
| `tl::mirror` | sg13_hv NMOS or PMOS mirror from unit transistors on a point-symmetric grid, gate on REF, dummies at the row ends, well or substrate taps, the sources tied to the taps when they share the bulk net | `-type`, `-w`, `-l`, `-ng` (the unit), `-ratios` (reference first), `-units`, `-form`, `-rows` (dense: by default the squarest array), `-nets`, `-bulk`, `-dummies` |
| `tl::caparray` | MIM capacitors of kit cmim units on the tightest pitch from a map of letters, in a ring of dummies tied to the bottom plate; each capacitor's top plates on TopMetal2 tracks to its port `T<letter>`, bottom plates on one Metal5 sheet (`BOT`) | `-w`, `-l` (unit in nm), `-map` (rows such as `{ABBA BAAB}`), `-dummy_ring` |
| `tl::guard` | closed p+ substrate ring (Activ, pSD, Cont, Metal1) around a plan, tied to its net, with the dummies and every track on its net strapped to it | `-net` (VSS), `-margin` (500 nm), `-width` (700 nm), `-box` |

Every unit is a separate PCell instance, because the kit's mismatch model draws one 10% area spread
for each npn13G2 instance whatever its Nx. The MOS units come from the kit's pmosHV and nmosHV
PCells by the same KLayout step. A procedure returns a plan (devices, shapes, labels and
unit centres, in nanometres) in plain Tcl, so the same code lists the devices in `tclsh` and draws
them in Magic. In the dense form, the default, the Metal3 tracks run over the device rows and the
rows share their substrate rings; the channel form routes in channels between the rows. The section
is drawn in the dense form. `doc/primitives.rst` describes both, the `-nets` form of every
primitive and how to add a cell.

## Build

| step | command | writes |
|---|---|---|
| device list | `tclsh layout/devices.tcl` | `build/devices/list.txt` |
| devices | `klayout -zz -r layout/devices.py` (kit PCells, library SG13_dev) | `build/devices/VARIANT.gds` |
| layout | Magic with the kit's magicrc, `layout/build.tcl` | `build/gds/CELL.gds` |
| schematics | `schematic/netlist.sh CELL build/netlist` (xschem) | `build/netlist/CELL.spice` |
| testbenches | `schematic/netlist.sh --bench NAME build/bench` (xschem, `bench/NAME.sch`) | `build/bench/NAME.spice`, see `doc/benches.rst` |
| picture | `make picture CELL=NAME` (KLayout, `layout/picture.py`) | `doc/pictures/NAME.png` |
| floorplan | `tclsh layout/floorplan.tcl` | (prints) the section's arrays with their sizes |
| datasheet | `make datasheet` (signoff, then CACE on the ac and thd benches) | `doc/datasheet/` |

    make          # every layout and netlist, from source
    make checks   # the own layout checks on every library cell of signoff/primitives.toml
    make checks LIBRARY="quad_nx1_u16 mirror_n_1_3_5"   # the same on the cells named
    make instances  # after signoff run signoff/primitives.toml: npn13G2 instances against its netlists
    make test     # the own tests and layout checks, then signoff run on signoff/primitives.toml, signoff/log_lowpass.toml and signoff/cascade7.toml

Two layout checks of our own read the built GDS with KLayout: `checks/guard.py` (every npn13G2 and
sg13_hv MOS inside a closed p+ ring tied to VSS) and `checks/centroid.py` (every device of an array
centred within half a unit pitch). `make guard` and `make centroid` run one of them, and
`doc/primitives.rst` describes both; the guard check also runs on the section. A third, `checks/instances.py`, compares the npn13G2 instances of
each GDS with the devices of the netlist that signoff extracted, for each Nx. `make instances` needs a
`signoff run signoff/primitives.toml` first, so it is not part of `make checks`.

Both need `PDK_ROOT` (default `/opt/pdk`) with the ihp-sg13g2 kit, and Magic, KLayout, xschem,
ngspice and Python 3 with numpy and PyYAML on the path. `PDK` from the shell is not used, because the
Makefile, `schematic/netlist.sh` and the study scripts set `PDK=ihp-sg13g2` themselves. `make datasheet` also needs Python 3.11 with
venv, and installs CACE 2.13.0 (Circuit Automatic Characterization Engine) from PyPI into
`build/cace-venv`. `make lock` refreshes the locked copies of the
specification from the shared lock.

## Study

`python3 study/prototype.py` recomputes the seventh-order 0.05 degree equiripple-phase prototype and
its sections, and `--compare FILE` holds them against a table such as thesis table 5.1
(`tests/fixtures/thesis_table_5_1.csv`). The results are in `study/prototype.md`.

| script | writes | content |
|---|---|---|
| `study/corner_q.py` | `study/corner_q.md` | Q and fc of the extracted section at each corner with one corner element at a time set back to tt's, and on the schematic with ideal sinks, the PMOS sources on a supply of their own and the sink replica at 2 to 16 units; `--before LABEL FILE` puts saved results of an earlier layout ahead |
| `study/headroom.py` | `study/headroom.md` | headroom and share of ITUNE of every PMOS source, Q_L sink errors and junction currents, at slow_cold (top of the tuning range, signal peaks) and at tt and fast_hot |
| `study/excess_phase.py` | `study/excess_phase.md` | excess phase and delay of the E+ cells, X1 and X2 node capacitance, the C2/C1 that the first-order Q formula asks for |
| `study/handcalc.py` | (prints) | fc and Q at tt by formula against the ac simulation, to 10% |
| `study/noise.py` | (prints) | output noise at tt by source, from the junction currents and the loop's transfers, against the noise bench, to 20% |
| `study/mismatch.py run` | `study/mismatch.md` | Q and fc on 20 mismatch seeds against instances per translinear junction, and THD on the same seeds for the drawn and the earlier state level; the spread of Q, fc, THD, DC gain and offset with mismatch in one junction group at a time; Q and THD of the count candidates; THD levers on 60 fresh seeds with the source headroom at slow_cold (`write` rewrites the file from the stored results, `--parts` runs some parts again) |
| `study/area.py run` | `study/area.md` | area budget of the section as drawn, from the layout library's own plans (`study/blocks.tcl` in tclsh), against the box of its plan and of its GDS and the area row, with the packing ratio and the room left in each column; the forward, shift and feedback quads at 16, 12 and 8 instances a device; every library cell's plan against its GDS, to 10% |
| `study/wiring.py NAME=NETLIST ...` | (prints) | wiring capacitance per net of extracted netlists side by side, with `--couplings` every coupling between two nets |
| `study/pitch.py --report NAME=REPORT ... CELL ...` | (prints) | drawn area of library cells from signoff reports over the pitch area of their units, as the table in `doc/primitives.rst` |
| `study/leads.py` | (prints) | series resistance of every emitter and base lead of the drawn arrays and the largest difference between the two sides of each matched group as a current error; with `--extracted NETLIST` also the ac and thd benches at tt with those resistors added |
| `study/cascade.py order`, `delay`, `budget` | `study/cascade.md` | the cascade's section order from the peak of every state, its group delay in closed form with the sensitivities to each section's f0 and Q, and the split of the delay row |
| `study/cascade_trim.py trim BASE SIZES OUT`, `units SIZES` | (prints) | the cascade's seven node capacitances trimmed on its group delay at the three corners, then one unit size and the unit counts a section |
| `study/cascade_groups.py variant`, `run`, `summary` | `study/thd_budget.md` | THD of the cascade's mismatch samples with the deviation of one device group or section at a time, on copies of the kit cells that always draw (the kit's `mm_ok=0` skips a device's draws and shifts every later one) |
| `study/budget.py area`, `supply --measured CSV` | `study/budget.md` (tables copied from its output) | area budget of the cascade by block from its schematics at the per-unit areas of the section's drawn arrays, with MIM arrays on the library's pitch and the section's packing ratio; VDD branches of the cascade's netlist at the top of the tuning range against the supply bench; both with the assumed boost and gain stage |

The section's scripts run ngspice on `build/netlist/log_lowpass.spice` (run folders under `build/study/`), or
reads saved values with `--measured`. The device groups, arrays and blocks are read from the netlist,
and a group that the drawn section must have stops the script with a message when it is missing. It
exits 1 on a miss and 2 when it cannot run. Known misses of the drawn section are listed in
`tests/misses`. The mismatch run (1733 ngspice runs in four parts) took 51 minutes on three cores and is not part
of the tests.

## Datasheet

`make datasheet` writes `doc/datasheet/`, the datasheet of the section. Its sign-off figures are
signoff's table, and the rest is characterisation: fc and Q over the whole tuning range and THD
from 0.1 to 0.9 I_B per pin, at the three corners. `cace/template.py` turns `bench/ac.sch` and
`bench/thd.sch` into CACE templates under `build/cace/`, CACE runs `cace/log_lowpass.yaml` on them,
and `cace/datasheet.py` writes the page, its plots and two CSV files. The run takes about 6 minutes on
three cores (`DATASHEET_JOBS`), a signoff run included, so CI does not make it. Instead
`tests/datasheet.test` holds the committed fc and THD at tt against direct runs of the two decks.

CACE runs no DRC, LVS or extraction of its own. The templates include `DATASHEET_NETLIST`, the
netlist that `signoff extract signoff/log_lowpass.toml log_lowpass` writes to
`build/extracted/log_lowpass.spice`, with wire capacitance and resistance.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`). It runs the kit's KLayout DRC deck,
LVS through Magic and netgen, parasitic extraction and the benches in `bench/` on the extracted
netlists at the corners of the locked limits files. Only a run whose last line is `SIGNOFF PASS` is
signed off. Items not met yet stand in `signoff/pending`, which CI prints.

| configuration | cells | state |
|---|---|---|
| `signoff/primitives.toml` | `quad_nx1_u2`, `quad_nx2_u4`, `quad_nx1_u16`, `pair_1to1_nx2_u2`, `pair_2to1_nx1`, `pair_nx2_nx1_u2`, `pair_1to1_nx2_u16`, `mirror_p_1_1_1_1_1_1_1_1`, `mirror_n_1_1_1_1_1`, `mirror_p_1_1_2_4`, `mirror_n_1_3_5`, `cap_24a_24b_18c_18d`, `cap_8a_8b` | SIGNOFF PASS |
| `signoff/log_lowpass.toml` | `log_lowpass` (layout `layout/cells/log_lowpass.tcl`; drc, lvs, pex and the four faults pass, and every binding row is met after extraction, area included; the missed stretch rows stand in `signoff/pending`) | SIGNOFF PASS |
| `signoff/cascade7.toml` | `cascade7` at schematic level (no layout yet, so every row stands in `signoff/pending` with its schematic figure; the boost, gain and noise benches are the next issue's) | SIGNOFF OPEN |

`signoff/corner_draws.toml` holds the section to a mismatch draw of 30 samples at each extreme corner,
with q_low and q_high under mismatch beside the specification's fc and q rows; it gates nothing and is
run with `signoff sim` outside CI (`doc/crossings.rst`). `signoff/crossings.toml` adds eight crossing corners to the section's configuration (supply against
temperature, MIM and resistors against the active devices, sf and fs). They gate nothing and are run with
`signoff sim` outside CI. The command and the table are in "Crossing corners"
(`doc/crossings.rst`). `signoff/cascade7_crossings.toml` does the same for the cascade, with the MIM
corners alone (`doc/cascade.rst`).

`signoff/*.limits.toml` are copies of the locked specification and are never edited here. Each
configuration holds its planted faults as `[[fault]]` entries with patches in `tests/faults/`; in
`signoff/primitives.toml`, `removed_guard_ring` draws quad_nx1_u2 without its ring, and `make guard`
must report it. `signoff/log_lowpass.toml` plants its four faults in the layout and the schematic
alike.

## Notes on the kit

The kit's KLayout PCell library writes each preprocessed module to one fixed file name in the temp
folder and deletes it after loading, so KLayout runs that start together (signoff's fault builds,
for example) can fail with `FileNotFoundError`. The Makefile sets `TMPDIR` to `build/tmp` in each
copy of the project, which keeps concurrent runs apart. Nothing fails with that in place, so the
item is no longer in `signoff/pending`.

`signoff/cascade7.limits.toml` is the locked specification of the next release. `signoff/cascade7.toml`
includes it and runs the cascade's schematic; each row that the cascade has not met after layout
stands in `signoff/pending` under `cascade7:`.
