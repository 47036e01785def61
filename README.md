# zh33

zh33 is a 3.3 V standard-cell library for SKY130 built from thick-oxide devices
(`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`, L of 0.5 um or more) for gate-driver
control logic that must ignore noise on its inputs. Its own cells are Schmitt-trigger gates and NAND2 gates
reinforced by a CTRL net chosen from a proven logic implication.

## Commands

| command | what it does |
|---|---|
| `make setup all` | installs what is missing, builds every view (GDS, LEF, extracted netlists, Liberty at five corners) from source, maps and reinforces the comparator netlist, places and routes it, and runs the sign-off |
| `make test` | unit tests, then every view rebuilt from an empty `build/` and the whole sign-off run, with the time of each stage; CI runs this through `.ci/run` |

`make update` copies freshly built LEF and Liberty over the committed views in `lef/` and `lib/` and
rewrites the specify blocks of the Verilog models. Sign-off compares the committed views with rebuilt ones.
`make threshold-study` runs the threshold study (DC sweeps at every corner, one ngspice process a corner) on the extracted
netlists, and `make hold` the glitch hold study of both reinforced NAND2 cells (10 ns, 100 ns and 1 us glitches).
`make performance` measures the delay, energy per cycle and input capacitance of every logic cell at
tt_025C_3v30 in one ngspice session and compares them with the targets held in `benches/performance.py`.
`make holding` gives the current that moves each output of every logic cell from its rail to VPWR/2 at
tt_025C_3v30 and ss_125C_3v30 (`benches/holding.py`).
`make datasheet` runs all four, with the pass-device sizing study, and writes their tables into
`doc/datasheet.rst`, and the holding current tables also into `doc/study.rst`. CI runs the threshold, hold and sizing studies at tt_025C_3v30 and one slow corner only,
and holds the tables' rows of those corners to the fresh runs, as the datasheet says for each table.
`make lead-doc` measures two of the comparator's enable leads again in ngspice on the extracted cells
(`benches/lead.py`) and writes the table of `doc/invariants.rst` that sets each stage of their paths in OpenSTA
beside the same session (`benches/stages.py`).
`make study` runs the upset study of `doc/study.rst` (`study/`): the comparator in five versions (all-plain,
Schmitt inputs only, reinforced gates only, reinforced and all-Schmitt) from the extracted cells, driven by
seeded Gaussian and random-telegraph noise on a 0.5 ns grid, each version of a batch in its own ngspice
process. It first runs the noiseless loop of the vector list at each run's corner, grid and window, and a run
starts only where that loop counts no upset and holds every version within 80 % of the window's allowance.
The runs are two levels at tt_025C_3v30 and the higher one at ss_125C_3v30, 1,170 windows each. Batches of
ten windows run `STUDY_JOBS` at a time and are each appended to their run's record in `study/records` as
they end. `make study` started again goes on where the runs stopped, and `make study-report` writes the
tables of the batches recorded so far, with the first runs (0.1 ns grid, four versions) and the pilots that
chose the level and the size. A window of the five versions took 11.9 s of ngspice time at tt_025C_3v30 in
`make study-cost`, which runs one batch of the first runs' deck beside the same batch of this one, and the
three runs took 12.3 CPU hours of ngspice time in all (the run table of `doc/study.rst`). The node-noise runs
inject a current into every internal net instead, at 120 uA and 60 uA at tt_025C_3v30 and at 120 uA at
ss_125C_3v30, 930 windows each, and took 11.0 CPU hours; `make study` runs them after the input-noise runs, and
`make study-pilots` the pilots that chose every level and size. `make study-plot` draws one window of the tt_025C_3v30 run at 1.5 V into `doc/study.png`. CI runs one window of every version, the record and rerun tests on all-plain alone
(`tests/study/smoke.sh`) and the noiseless loops at the runs' windows (`tests/study/windows.sh`), not the
study.
`make netlist` maps the comparator block with Yosys and runs the invariant tool (`python3 -m invariants`),
which proves the block's implications with z3, picks
the NAND2 gates that become `zh33_rnand2_c0y1_1` or `zh33_rnand2_c1y0_1` and writes the reinforced netlist, its report and the table
of `doc/invariants.rst` under `build/block`. `make netlist-update` copies them over the committed ones in
`block/netlist/`, which CI compares with fresh runs. `make block` places and routes the reinforced netlist
with OpenROAD (`block/flow/flow.tcl`) and streams it to GDS with Magic from the cells' layouts
(`block/gds.tcl`). It writes `comparator.odb`, `.def`, `.gds` and the figures `comparator_flow.rst` (die,
utilisation, taps, straps, cells by master and the reinforced gates' places) under `build/block`, and
sign-off's routed check runs DRC and LVS on the result. `make block-doc` puts those figures into
`doc/block.rst` and draws `doc/block.png` with KLayout, and CI compares the document's figures with a fresh
run. `make netlist-wide` and `make block-wide` do the same for the 16-bit comparator of four cores
(`comparator_wide`), and `make block-wide-doc` puts its figures into `doc/block.rst`.

Both commands need a machine with the SKY130 kit under `$PDK_ROOT` and the EDA tools of this project's
machine (Magic, Netgen, KLayout, ngspice, OpenSTA, Yosys, Icarus Verilog). `tools/setup.sh` installs the Debian
packages that are missing (make, Tcl, tcllib, patch, iverilog, python3-venv), and stops with a message when a
tool that Debian cannot supply is absent. It installs the pinned `z3-solver` of `invariants/requirements.txt`
and `matplotlib` of `study/requirements.txt` from PyPI into a virtual environment, `.venv/` at the project's root, made with the first `python3` on PATH.
A distribution's own Python refuses packages installed into it, so the environment is used on every machine.
The Makefile, the test command and the test scripts put `.venv/bin` first on PATH, and neither `make clean`
nor the test run's fresh `build/` removes it. `tests/tools/distribution.sh` runs the setup and the invariant
tests on a copy of the tree with only the system's folders on PATH and an empty HOME.

## Sign-off

The project needs the sign-off command `signoff`, which is a tool of the machine and not part of this
repository. `signoff run signoff/zh33.toml` judges the library. Only a last line of `SIGNOFF PASS` means the
library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which
CI prints and which holds every cell, row and fault of the plan that is not built yet. The specification is
locked in `signoff/zh33.limits.toml`, an unchanged copy that `signoff lock` compares. The cells, paths,
Liberty of each corner, benches, rebuilt views and faults are in `signoff/zh33_library.toml`, which
`signoff/zh33.toml` shares with `signoff/zh33_wide.toml`. The second configuration differs only in its routed
block, the 16-bit comparator, and CI runs it with `--only routed`. `signoff/zh33_arrangement.toml` does the
same for the hand-written row arrangement `tests/cases/block_hvntm.def` (zh33_fill_2, zh33_tap_1 and
zh33_nand2_1 beside a cell boundary in the row above, with every other row cell), which `make arrangement`
streams. CI also runs `block/hvntm.py` on the three blocks' GDS, which fails where Magic wrote hvntm into the top
cell or where hvntm comes within 0.185 um of a thick-oxide p-tap.

## Measured run

`bash .ci/run` on a fresh clone of commit 9693151, held to two cores with `taskset -c 0,1`, an empty HOME and
the shared folder beside the clone, took 960 s from the first stage to the last and ended in `SIGNOFF PASS`
with 936 passed and 0 failed. The upset study's node-noise runs were going on at the same time on the
machine's other six cores. That run is of the whole first-release library (13 cells at the five 3.3 V
corners) with both routed blocks and the hvntm test arrangement, 16 minutes against the 50 minutes at which CI
stops. Characterisation took 233 s there, where it took 271 s, 371 s, 538 s, 575 s and 652 s in earlier runs
of the same kind on commits 04fd4ae, 533bec2, 31f3d98, a1ad252 and 0e104c9, so it varies with the host. The
last column gives the row of the plan's stage budget for the next release that each stage counts against.

| stage | seconds | share | grows with | budget row (s) |
|---|---|---|---|---|
| setup (the environment is made by `.ci/run`'s own first call) | 2 | 0 % | nothing | setup to blocks (250) |
| unit tests, with the distribution-Python copy and the hvntm check's tests | 205 | 21 % | test cases | setup to blocks (250) |
| comparator netlist mapped and reinforced afresh, and compared with the committed one | 4 | 0 % | gates of the block | setup to blocks (250) |
| views (GDS and LEF by Magic) | 0 | 0 % | cells | setup to blocks (250) |
| extraction (`signoff extract`) | 10 | 1 % | cells | setup to blocks (250) |
| comparator placed, routed and streamed, run again for the same DEF, its hvntm checked and its picture drawn | 10 | 1 % | size of the block | setup to blocks (250) |
| wide block mapped, and both its netlists run in Icarus | 0 | 0 % | gates of the block | setup to blocks (250) |
| wide block's invariant tool (4096 vectors) | 18 | 2 % | gates and vectors | setup to blocks (250) |
| wide block placed and routed, twice for the same DEF | 9 | 1 % | size of the block | setup to blocks (250) |
| wide block streamed, and its hvntm checked | 3 | 0 % | size of the block | setup to blocks (250) |
| wide block's routed check (`signoff run signoff/zh33_wide.toml --only routed`) | 5 | 1 % | size of the block | sign-off (950) |
| hvntm test arrangement streamed and checked | 2 | 0 % | nothing | setup to blocks (250) |
| its routed check (`signoff run signoff/zh33_arrangement.toml --only routed`) | 4 | 0 % | nothing | sign-off (950) |
| enable leads of two reinforced gates in ngspice, one session of three copies of the block, and the stage table of their paths in OpenSTA | 18 | 2 % | gates checked and size of the block | studies (280) |
| threshold bench at two ramp rates, and the threshold study at tt_025C_3v30 and ss_n40C_3v30 | 30 | 3 % | corners held in CI | studies (280) |
| glitch bench, and the hold and sizing studies at tt_025C_3v30 and ss_125C_3v30 | 62 | 6 % | corners held in CI | studies (280) |
| performance table at 10 fF and without load, checked against the Liberty and the datasheet | 10 | 1 % | logic cells | studies (280) |
| holding current of every logic cell at tt_025C_3v30 and ss_125C_3v30, the Schmitt cells' recovery and the current ramp | 25 | 3 % | logic cells and corners held in CI | studies (280) |
| upset study: one window of every version under each noise place, and the record and rerun tests on all-plain alone | 57 | 6 % | versions and noise places | smoke runs (120) |
| upset study: noiseless loops at the runs' windows, and the first ss_125C_3v30 window that is too short | 58 | 6 % | versions and corners of the runs | smoke runs (120) |
| characterisation, ten cells at five corners two at a time | 233 | 24 % | cells times corners | characterisation (1,100) |
| sign-off run, lock, routed block and both planted faults included | 195 | 20 % | spec rows times corners, and cells times corners | sign-off (950) |

Against the stage budget, the stages of the first row took 263 s of their 250 s, over it by 13 s because the
unit tests have grown, the studies 145 s of 280 s, the upset study's two stages 115 s of their 120 s,
characterisation 233 s for five of its eleven corners and the three sign-off stages 204 s of 950 s. The upset
study's smoke stage of this run still injected 150 uA, the node level before the pilots set 120 uA.

A second run of the same kind, on commit 62812ab with nothing else running on the machine, took 1018 s and
ended in `SIGNOFF PASS` with 937 passed and 0 failed. There the first row took 243 s of its 250 s, the studies
151 s, the upset study's two stages 139 s, over their 120 s row by 19 s (69 s and 70 s), characterisation
288 s and the three sign-off stages 197 s. The same stages differ by up to about a fifth between the two runs.

Each corner of characterisation is one ngspice process. The cells' edge instances share the main circuit,
and the leakage states and tie cells sit in a second circuit of the same session that is solved only at its
operating point. Only the measured vectors are saved. Run side by side on this machine, the tt_025C_3v30
session took 505 s with the leakage instances in the main circuit and 214 s without them, and the stage fell
from 1364 s in the run of commit 69f664c to 371 s in the run of 533bec2. The threshold and glitch studies used to run every
corner of their tables in CI (263 s and 499 s). They now hold the tables' rows of one typical and one slow
corner to fresh runs, each corner in its own ngspice process, and `make datasheet` runs them in full.

The next release adds two cells and six corners. At the rates of the run of 533bec2 that is about 160 s a
corner of characterisation for twelve cells, or about 880 s for eleven corners on two cores, twice the study
stages for the second corner set, and a second sign-off run of about the same length as the first scaled to six
corners, about 2,400 s in all. At the slower characterisation of the run of 0e104c9 (about 260 s for each pair of corners with
twelve cells, 1,560 s for eleven corners) the same estimate comes to about 3,250 s, above the plan's stage
budget of 2,700 s and the 3,000 s at which CI stops. Neither has been run, and the budget row stays open in
`signoff/pending`.

## Cells

| cell | function | width (um) | devices (W/L, um) |
|---|---|---|---|
| zh33_inv_1 | Y = !A | 1.44 | NMOS 0.75/0.5, PMOS 1.5/0.5 |
| zh33_schmitt_inv_1 | Y = !A | 3.84 | six devices, NMOS 0.75/0.5, PMOS 1.5/0.5 |
| zh33_schmitt_nand2_1 | Y = !(A & B) | 5.76 | ten devices, NMOS 0.75/0.5, PMOS 1.0/0.5 |
| zh33_rnand2_c0y1_1 | Y = !(A & B), legal where CTRL \| !(A & B) | 4.32 | eight devices, NMOS 0.75/0.5, PMOS 1.0/0.5, pass device 2.0/0.5 in two fingers |
| zh33_nand2_1 | Y = !(A & B) | 2.40 | NMOS 0.6/0.5 (next to Y) and 0.875/0.5 in series, PMOS 1.5/0.5 in parallel |
| zh33_nor2_1 | Y = !(A \| B) | 2.40 | NMOS 0.875/0.5 in parallel, PMOS 1.85/0.5 (next to VPWR) and 0.95/0.5 in series |
| zh33_buf_2 | X = A | 3.36 | first stage NMOS 0.7/0.5 and PMOS 1.4/0.5, output stage two fingers of NMOS 0.75/0.5 and PMOS 1.5/0.5 |
| zh33_rnand2_c1y0_1 | Y = !(A & B), legal where !CTRL \| (A & B) | 4.32 | eight devices, NMOS 0.75/0.5, PMOS 1.0/0.5, pass device 1.5/0.5 in two fingers |
| zh33_tiehi_1 | HI = 1 | 1.44 | PMOS 1.0/0.5 drives HI, its gate held low by an NMOS 0.75/0.5 that HI turns on |
| zh33_tielo_1 | LO = 0 | 1.44 | NMOS 0.75/0.5 drives LO, its gate held high by a PMOS 1.0/0.5 that LO turns on |
| zh33_tap_1 | none | 2.40 | n-tap to VPWR, p-tap to VGND |
| zh33_fill_1 | none | 0.48 | wells, implants, thick-oxide marker and rails only |
| zh33_fill_2 | none | 0.96 | as zh33_fill_1 |

Every cell is 4.07 um high, a whole number of 0.48 um sites wide, with VGND along the bottom edge and VPWR
along the top edge in met1. The row's numbers are held in `tech/rules.tcl` and written into
`lef/zh33_site.lef` as LIBRARY properties, and `doc/rules.rst` explains them. `doc/datasheet.rst` gives the
cells, their input thresholds at every corner and the reinforced NAND2's glitch hold. `doc/invariants.rst`
describes the comparator block and its reinforced gates, `doc/block.rst` its placed and routed layout, and
`doc/design_review.rst` keeps the design
review's findings with the test that covers each.

## Layout

| folder | contents |
|---|---|
| `tech/` | the rule table and the site LEF writer |
| `cells/CELL/` | hand-placed Magic layout, schematic and Verilog model of each cell |
| `magic/` | the batch script that writes GDS and LEF, and the row-frame check of every layout |
| `char/` | the characteriser, the Liberty writer and the Verilog specify writer |
| `benches/` | the sign-off threshold and glitch testbenches with their figure extraction, the threshold, glitch hold, sizing and performance studies, the enable lead bench that checks two of the invariant report's leads in ngspice, and the stage table of their paths |
| `block/` | the comparator's RTL, its Yosys script, the committed mapped and reinforced netlists with the invariant report, the OpenROAD flow, the Magic GDS script and the document's figure and picture writers |
| `invariants/` | the Python package that finds and proves implications and chooses the reinforced gates |
| `lef/`, `lib/` | committed views, rebuilt and compared in sign-off |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | unit tests, their inputs (`cases/`) and deliberate test bugs (`faults/`), each a patch that sign-off plants in a copy |
