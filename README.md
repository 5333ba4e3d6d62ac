# Judro

Judro is a regression bench for the voltage and temperature scaling of sky130_fd_sc_hd cells. It
measures each cell the way an at-speed test structure does, with a ring oscillator built from the
cell, and follows "Product-representative at speed test structures for CMOS characterization"
(Ketchen and Bhushan), equations (1) and (2) and Figures 4(a), 4(b) and 18(a). Every figure comes
from Judro's own ngspice runs on netlists that Judro extracts with Magic from the kit's layouts.

## 1. Design

Each ring holds one sky130_fd_sc_hd__nand2_1 as the enable gate and 20 inverting stages of the
cell under test (N = 21). Rings are built of inv_4 (the reference), nand2_1, nand4_1, o21ai_2,
mux2i_1 and xnor2_1 of sky130_fd_sc_hd, and of their twins of the same names in
sky130_fd_sc_hdll. The ring and a direct chain of five like stages sit in one deck on separate
supplies, and one libngspice session serves that deck for every point of one model section. A
point runs four analyses.

| analysis | purpose | limit |
|---|---|---|
| chain transient | direct stage delay of the third chain stage, period estimate | stop time doubled at most 6 times |
| chain transient, 5 fF added | the same stage's delay with a known load added at its output | as above |
| ring transient | period T over 4 periods after 2 of start-up, every stage delay, IDDA | 7 estimated periods, doubled at most twice |
| operating point, enable low | IDDQ | |

The figures follow the paper. The stage delay d_stage removes the enable gate, the first two like
stages and the last one, because the enable gate's slow edge also slows the stages after it.

    d_ring  = T / (2 N)
    d_stage = (T/2 - t_nand2 - t_1 - t_2 - t_last) / (N - 4)
    Cs      = (IDDA - IDDQ) / (N Vdd f),   f = 1/T
    Rsw     = d_stage / Cs

The ring's d_stage must agree with the direct chain within 5% or 2 ps, whichever is larger. A
second Rsw comes from the added load, as the growth of the stage delay over the added capacitance.

The differencing pair is a second inv_4 ring whose 21 stage outputs each also drive the gate of
one sky130_fd_pr__nfet_01v8 (W = 1 um, L = 1 um) with source, drain and body on ground. The gate
capacitance Cg is Cs of the loaded ring less Cs of the reference ring, and it must agree within
0.3 fF with a direct charge run that ramps the same device's gate from 0 to Vdd.

`judro sweep` runs the thirteen rings (the six hd cells, their hdll twins and the loaded inv_4
ring) and the pair's charge run over supply (1.00 V to 1.95 V) and
temperature (-40 C to 125 C, with 150 C flagged as an extrapolation) on the tt section, one
session per ring. It reports each cell's d_stage over the inv_4 ring's, fits log(d_stage) with a
tensor-product cubic on every second grid point, and holds the ring and the fit to the direct
chain at the points the fit did not use. It also gives each cell's temperature-inversion supply,
where the slope of delay against temperature changes sign, and each hdll twin's d_stage over its
hd cell's.

`judro liberty` writes NLDM Liberty of each cell library at its own corners, from single-stage
runs of each cell, one session per cell and corner. The six sky130_fd_sc_hd cells are written at
the sixteen corners for which the kit ships a sky130_fd_sc_hd library (tt at 25 C and 100 C, ss
and ff at -40 C and 100 C over their supplies), and their sky130_fd_sc_hdll twins at the three for
which it ships an hdll library (tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95). Both are also
written at four points that the kit does not ship, tt_085C_1v80, tt_025C_1v50, tt_n40C_1v20 and
tt_150C_1v80. The shipped corners are read from the kit's file lists, and each one's supply and
temperature from its library's operating conditions; only the four other points are typed in
judro.toml. 150 C lies outside the models' range, so its libraries carry a comment that says so,
and every line that names it is marked as an extrapolation. The input is the straight ramp that
the header's 20% and 80% slew thresholds imply. Each arc's delay and energy come from the slowest
side state at every point, and its transition is the largest over the side states. A non-unate
input gets one timing group per sense with its `when`, and each cell's load axis ends at its own
max_capacitance, the load at which the output transition reaches 1.5 ns at the slowest input
slew. The header's units, thresholds and driver model are read from the kit's tt_025C_1v80
library of the same cell library, and nothing else, and a header or a corner of the other library
is refused. The hdll libraries therefore keep the kit's driver_model label "snps_predriver",
although their tables, like the hd ones, come from the straight ramp of the header's slew
thresholds and derate. A cell whose median error against the kit's tables passes 10% is
left out of that corner's library and listed in signoff/pending with its median.
`judro liberty --netlists schematic` runs the same
arcs on the kit's schematic netlists at the shipped corners, so the kit-error report can show
whether the distance from the kit's tables follows the extraction. Yosys maps an 8-bit parity
tree and a 4-bit ripple adder (designs/) onto each library, hd or hdll, and onto the hd and hdll
libraries of tt_025C_1v80 read together, and an 8-bit ripple adder and a 4 by 4 multiplier onto
the hd libraries of the timed paths, with `abc -g` and a techmap onto the cells where a library
holds too few cell kinds for abc's library mapper, and every mapped netlist is proven equal to its
design. OpenSTA times them and writes SDF, which a fresh OpenSTA reads back. `judro paths` takes
OpenSTA's longest paths of each design in order, finds with Yosys's SAT solver (`sat`) a vector
of the other inputs that sensitises one, and plays the first such path back in ngspice on the
extracted cells at the six tt corners and the three ss corners whose libraries build the designs,
and `judro paths --library sky130_fd_sc_hdll` does the same for the 4-bit adder on the twins at
their five tt corners. OpenSTA's arrival for that path under that vector must agree with ngspice
within 10%. Where no path of the first 2000 is sensitised, judro.toml lists the design and corner
as untimed with the reason, and signoff/pending names them.

CI writes a fixed sample of these corners, so that it ends within 30 minutes on two cores and
so within 60 minutes on a machine twice as slow. The sample is named in judro.toml
(`[liberty.sample]`) with its reason: tt_025C_1v80 and ss_n40C_1v60 of sky130_fd_sc_hd, and every
twin at tt_025C_1v80, the corner of both libraries whose tables are compared with the kit's. The
sample runs only the cells that each corner's library holds, because no check of CI reads a cell
that judro.toml leaves out, and `make liberty-all` runs them all. Five
shipped hd corners write no library because every cell misses the kit median there, and the timed
paths in CI run at tt_025C_1v80 and ss_n40C_1v60, the sample's corners of [paths], each on the
models of its own section. `make signoff-all` writes every corner and judges it with
signoff/liberty_all.toml and signoff/liberty_all_hdll.toml, which CI does not run. CI also plays
back a sample of the rings (inv_4 with the loaded ring, and nand4_1), and `make sweep` holds every
ring at the held-out points of the full grid.

The third ring corner, ff_n40C_1v95, writes no library, and CI leaves out its ring benches and its
drift to stay within the budget. `make rings` runs every ring at every ring corner to the bounds of
the ring benches, and `make drift-all` runs drift of every cell there.

A signature is one row per cell and corner: the ring's d_ring, d_stage, d_stage over the inv_4
ring's, Cs and Rsw, the delay and transition of every arc at one point of every cell's Liberty
grid (85.6 ps and 0.5 fF), each input's capacitance, and what the run depended on (section,
supply, temperature, model digest, options, netlist and deck template digests, ngspice version).
Every ring's enable gate is a frozen copy of the hd nand2_1 in baselines/, the twins' rings
included, so a change to either nand2_1 moves its own ring alone. `judro baseline` writes the
baselines at the three ring corners with a row for every cell of both libraries, and
`judro repeatability` runs every figure under twelve simulator settings and sets each figure
kind's drift limit to three times its worst spread over the hd cells. Where the twins' worst
spread of a kind passes that of the hd cells, the twins take their own limit of that kind, three
times their own worst spread (reports/repeatability.md). `judro drift` measures a corner again,
after a change to the models, the options, the corner or a netlist, and says which cell moved and
why. The hd inv_4 is compared in absolute figures and runs first, and every other cell, each twin
included, is compared over it. A move of inv_4 flags inv_4 alone and names each recorded field
that differs from the baseline, with the other cells' moves beneath it as information. The
closing line is "flagged N cells: NAMES", every cell named in full (reports/drift.md).
`--library` narrows a run to the cells of one library and inv_4. CI measures the sample named in
judro.toml ([drift.sample]) with its reason: the hd cells at tt_025C_1v80 and ss_n40C_1v60 and the
twins at tt_025C_1v80. Four planted faults in tests/faults/ must each flag their own hd cell alone, and
a fifth, which puts the hd nand2_1 netlist in place of the twin's, must flag the hdll nand2_1
alone.

The method datasheet (doc/) describes the method, the decks and the limits, and the design review
beside it lists the faults found in the plan and what covers each. The ring report (reports/)
holds the figures of every ring and of the pair at the three corners, the tracking report beside
it holds the full sweep, the kit-error report gives the medians and histograms of every cell
and corner against the kit's tables, and the Liberty report gives every corner's cells, arc
errors and timed paths, with each ring beside the library's delay of the same stage. liberty/ holds the written libraries as generated samples.

## 2. Set-up and use

The two commands below do all the set-up on a fresh machine. They build a virtual environment in
.venv from the system Python 3.13, because InSpice 1.7 needs Python 3.12 or later.

| command | what it does |
|---|---|
| `make run` | the main job: `judro liberty`, the libraries of the twenty corners in build/liberty/ |
| `make test` | unit tests (with Yosys, OpenSTA and SDF on the committed libraries and second runs of max_capacitance, leakage and energy), a fresh extraction compared with the committed netlists, the generated sign-off corner files against the kit, `judro liberty --sample` (the CI sample of corners of both libraries), `judro drift --sample` against the committed baselines (the hd cells at tt_025C_1v80 and ss_n40C_1v60 and the hdll twins at tt_025C_1v80) and `judro drift --library sky130_fd_sc_hd` at tt_025C_1v80 with reltol loosened to 1e-3 (both must flag no cell), and `signoff run signoff/judro.toml`, which judges the sample's libraries, runs the ring benches and the pair at tt_025C_1v80 and ss_n40C_1v60, the held-out playback of the sweep's CI sample for inv_4 and nand4_1, the timed paths of parity8, adder4 and adder8 at the sample's tt and ss corners and of mult4 at tt_025C_1v80 and the four planted faults of the hd cells, and `signoff run signoff/judro_hdll.toml`, which judges the twins' tt_025C_1v80 library, times adder4 on it, runs the hdll twins' ring benches at tt_025C_1v80, plays back the inv_4 twin at the held-out points of the sweep's CI sample and runs the planted fault of the twins |

Other targets are `make histograms` (reports/kit_error.md from `signoff run
signoff/kit_error.toml --only reference,arcs` on libraries that hold every cell and `signoff run
signoff/kit_error_schematic.toml --only reference` on those of the kit's schematic netlists, with
PNG histograms in build/reports/), `make schematic` (the schematic netlists' libraries), `make
corners` (every corner, and a check that the generated sign-off corner files are fresh; `judro
corners --write` writes them), `make libcheck` (the second runs at every written corner),
`make rings` (writes reports/rings.md at every ring corner, holding each ring to the bounds of
the ring benches), `make drift-all` (drift of every cell at every ring corner), `make paths` (the timed paths in
build/paths/ at every corner of [paths]), `make signoff-all` (every corner's library, judged by
`signoff run signoff/liberty_all.toml`), `make libreport` (reports/liberty.md from that run and
the ring benches), `make signature` (the signatures of the three ring corners held figure by
figure to their limits), `make sweep` (the full sweep, writing reports/tracking.md and PNG heat maps in build/reports/), `make benchmark` (the
full sweep timed from an empty cache and again from its cache), `make baseline` (new baselines
and frozen enable gate, committed with the reason), `make repeatability` (the option-matrix study,
writing baselines/limits.toml and reports/repeatability.md, on a committed tree only) and `make
signoff`. Results are cached in build/cache/ under the SHA-256 of the resolved deck text and the
commands sent, so a repeated run loads no models. An entry that can't be read whole is run again,
and the command's last line names it.

Long commands print a line as each task ends, with the count done of the total and the time so
far. SIGTERM or SIGINT ends every worker with the tools that it started, and the command says how
many tasks were left unfinished. Libraries, reports and baselines are written to a temporary file
beside the target and renamed, so an interrupt leaves the old file or the new one. Before its first
run, a command checks that its output folders and files, build/runs/ and the cache can be written,
and it fails with the path and the reason otherwise. Every worker runs in a new folder under
build/runs/ that holds its deck and ngspice log, and these folders are kept until `make clean`.
`judro liberty --cell NAME` merges its cells into the corner's written library and leaves the
other cells' groups as they were, and it refuses a corner whose library does not exist yet before
any run.

## 3. Tools

The project needs the tools below on PATH, and $PDK_ROOT must hold sky130A and, beside it,
sky130_fd_sc_hdll.

| tool | use |
|---|---|
| Magic 8.3 | C-only extraction of the kit layouts |
| ngspice 45 with libngspice | every simulation, through InSpice 1.7 in shared mode |
| signoff | sign-off of the libraries and benches |
| Yosys 0.69 | mapping of designs/ onto each written library (sta/map.tcl), and its `sat` solver for the vectors of timed paths |
| OpenSTA 3.1 | path reports and SDF of the mapped designs (sta/paths.tcl, sta/sdf.tcl) |
| Python 3.12 or later | the judro package, with numpy, scipy, matplotlib and pytest |

`signoff` is a tool that the project needs, and it is the project's sign-off. In CI it reads
signoff/judro.toml for the hd cells and signoff/judro_hdll.toml for their hdll twins, and
signoff/liberty_all.toml and signoff/liberty_all_hdll.toml judge every corner outside CI. It reads
the written libraries and compares them with fresh ngspice runs and with the kit's tables of their
own library, runs Judro's ring code as its benches at each ring corner, runs the held-out playback
once on the tt section, runs the timed paths, plants the faults and runs drift on each copy, and
holds the figures to their limits. Only SIGNOFF PASS is signed off.
Every part of the specification that is not built yet, and every figure not met yet, is listed in
signoff/pending with its reason, and CI prints that list.

## 4. Repository

The tree follows the data flow from layout to figures.

| path | contents |
|---|---|
| judro/core/ | kit paths, cell libraries, judro.toml, extraction, ngspice sessions, result cache, workers, waveform measurement, shared deck helpers and the bench base class |
| judro/ring/ | ring and chain benches, the pair's charge run, hand sum, sweep, fit, inversion finder and the ring and tracking reports |
| judro/liberty/ | arc runs, the Liberty writer and table lookup, second runs, kit-error histograms, the Liberty report and the generated sign-off corner files |
| judro/timing/ | Yosys and OpenSTA, SDF, mapped netlists and their logic, the SAT vector search and timed paths in ngspice |
| judro/drift/ | signatures, the repeatability study and drift |
| judro/cli.py | the command-line parser, whose verbs run the commands.py of their stage |
| judro.toml | cell libraries of the kit, cells, ring configurations, sweep grids, corners and simulator options |
| decks/ | SPICE deck templates (ring and chain, cell arcs, nfet gate charge) |
| designs/ | Verilog of the designs that Yosys maps onto each library |
| sta/ | Yosys and OpenSTA Tcl scripts |
| liberty/ | written libraries of every corner, generated samples that signoff holds equal to the rebuilt ones (those of the CI sample in CI) |
| extract/ | Magic extraction script |
| netlists/extracted/ | extracted netlists, generated by `judro extract` |
| baselines/ | signatures at the three ring corners and the frozen enable gate (`judro baseline`), and the drift limits (`judro repeatability`) |
| reports/ | short reports, each naming the run that made it |
| signoff/ | sign-off configuration and the pending list |
| tests/ | unit tests, tests/cases/ (inputs written here), tests/fixtures/ (files taken from elsewhere) and tests/faults/ (the planted fault patches) |
| doc/ | method datasheet and design review |

Each stage of judro/ imports only itself and the stages before it (core, ring, liberty, then
timing and drift side by side), and tests/test_layout.py fails on any other import.

The kit's cell libraries are listed in judro.toml as `[[kit.library]]` entries, each with its
folder under $PDK_ROOT and its GDS, CDL, Verilog and Liberty corners, and for sky130_fd_sc_hd its
Magic layouts and schematic netlist. A cell is named in full (sky130_fd_sc_hd__inv_4), and the
part before the first `__` names its library. Every entry is checked when judro.toml is loaded.
The six cells of sky130_fd_sc_hd and their sky130_fd_sc_hdll twins of the same short names are
listed. The twins are extracted from the hdll GDS and run rings beside their hd cells, with the
hd nand2_1 as enable gate, and reports/rings.md gives their figures over the hd cells'.
`[liberty]`, `[sweep]` and `[drift]` each list the libraries they take. The method datasheet,
sections 12 and 14, gives the keys and rules.
