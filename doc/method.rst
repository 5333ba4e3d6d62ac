=====================
Judro method
=====================

1. Ring and chain
=================

A ring holds one sky130_fd_sc_hd__nand2_1 as the enable gate and 2n = 20 like stages of the cell
under test, so N = 21 inverting stages. The ring's feedback enters the enable gate on input A and
the enable signal drives input B. One input of each like stage switches, and the other inputs are
tied to the level that makes the stage inverting. The table gives the configuration of each cell.

.. list-table::
   :header-rows: 1

   * - cell
     - switching input
     - tied high
     - tied low
     - role
   * - inv_4
     - A
     -
     -
     - canonical reference, differencing pair
   * - nand2_1
     - B
     - A
     -
     - enable gate, cell under test
   * - nand4_1
     - top of the nfet stack, read from the netlist (A)
     - B C D
     -
     - cell under test
   * - o21ai_2
     - A1
     - B1
     - A2
     - cell under test
   * - mux2i_1
     - A0
     -
     - S A1
     - cell under test
   * - xnor2_1
     - A
     -
     - B
     - cell under test

The top of nand4_1's nfet stack is the input whose nfet has its drain or source on Y. It is found
in the extracted netlist, and a netlist with no such nfet, or with more than one, fails.

The direct chain sits in the same deck on its own supply. A ramp drives one shaping stage and then
five like stages, and the third of the five is measured, so it sees the input slew and load of a
stage inside the ring. Its delay is the mean of its rising and falling output delays, each timed
from 50% of the input to 50% of the output.

2. Runs
=======

The deck is loaded once per cell and model section. Before every analysis the session sends the
supplies (``alter``), the enable and chain input sources, the whole option set of judro.toml and
the temperature, and then the analysis. ngspice's ``reset`` and a second ``source`` restore the
default options and 27 C, so no state is kept between runs. The temperature that ngspice reports
for each analysis is compared with the one asked, and a difference fails the run.

Every run is limited by counts. The table gives the limits.

.. list-table::
   :header-rows: 1

   * - run
     - stop time
     - maximum step
     - on too few edges
   * - chain
     - 50 ps + 2 (W + 20 ps), W = 1 ns
     - 2 ps
     - W and the step doubled, at most 6 times
   * - chain, 5 fF added
     - as the chain
     - as the chain
     - as the chain
   * - ring
     - 50 ps + 7 T_est, T_est = 2 N d_direct x 1.15
     - d_direct / 10
     - stop time doubled, at most twice
   * - IDDQ
     - operating point, enable low
     -
     - a second operating point with SPICE3 gmin stepping, then fails
   * - gate charge (pair only)
     - 50 ps + 1 ns ramp + 0.5 ns settling
     - 2 ps
     - fails

Each deck runs in its own worker process. A second deck loaded into the same libngspice loads
the models ever more slowly (8 s, then 22 s, then 39 s for the same ring deck), so no process
loads two.

Every worker writes its deck and ngspice log to a new folder under build/runs/, named after the
run with eight random characters added (ring-inv_4-tt-2u5nrcvx), so two commands started side by
side never write into one log, and an error names the log of its own run. A folder that signoff
gives a bench is used as given. The run folders are kept for reading after the run, and
``make clean`` removes them with the rest of build/. The result cache (section 9) is shared by
every run.

The ring's stop time holds two start-up periods, four measured periods and one period of slack,
because the first measured edge can come up to a period after the start-up ends. A run that still
finds too few edges fails with the cell, the point, the reason and its ngspice log. No failed run
gets a value.

A netlist given with ``--netlist`` (``judro rings`` and ``judro drift``) replaces the committed
netlist of every cell of the run whose subcircuit it holds. A file that holds no cell that the run
measures is refused before any run, with its subcircuits and the cells of the run, so the twin's
file serves only a run that measures the twin (``--cell sky130_fd_sc_hdll__nand2_1``, or drift
with ``--library sky130_fd_sc_hdll``). Two files that hold one cell are refused as well.
Netlists, model files, judro.toml, the baselines and the drift limits must be UTF-8 text without a
NUL byte. A netlist must hold a .subckt line, and a model file given with ``--models`` must hold
the section of every corner of the run, closed by .endl and holding more than comments. A file
that breaks one of these rules is refused with its name and the reason, and the command exits
with status 2.

3. Figures
==========

The period T is the mean of four periods between rising 50% crossings of the middle stage output,
after two estimated periods of start-up. Every stage delay is averaged over the rising and falling
output edges of the same four periods. The figures follow equations (1) and (2) of the paper.

.. code-block:: text

   d_ring  = T / (2 N)
   d_stage = (T/2 - t_nand2 - t_1 - t_2 - t_last) / (2n - 3)
   Cs      = (IDDA - IDDQ) / (N Vdd f)        f = 1/T
   Rsw     = d_stage / Cs

The enable gate drives a like stage whose input capacitance is about four times its own, so its
slow edge also slows the first two like stages. The last like stage drives the enable gate instead
of a like stage. d_stage removes these four stages and is the figure that is compared with the
direct chain. In a steady ring the stage delays add up to T/2, and a run whose sum differs from
T/2 by more than 0.5% fails, because one of its edges was timed from the wrong input edge.

IDDA is the mean ring supply current over the four measured periods. IDDQ is the ring supply
current at the operating point with the enable input low, which holds one of the ring's two
static states. The wells and the tied inputs are on the ring supply, and the chain draws from its
own. Every ring node of that operating point must lie within 5% of the supply from its rail, the
enable gate's output high and the like stages alternating. ngspice's dynamic gmin stepping can
report success on a state that is no solution, so a wrong state is solved once more with SPICE3
gmin stepping and source stepping (``gminsteps`` 10), and a second wrong state fails the run.
Every option command sends ``gminsteps``, so a retry leaves nothing behind for the next run.

The direct chain runs a second time with 5 fF added at the output of its measured stage, which is
the loaded-minus-unloaded experiment of Figure 18(a) of the paper. The growth of that stage's
delay over the added capacitance is a second estimate of Rsw. It is smaller than d_stage/Cs,
because part of the stage delay is set by the input slew whatever the load, and both are reported
with their ratio.

4. Differencing pair
====================

The pair follows Figures 4(a) and 4(b) of the paper. The reference ring is the inv_4 ring. The
loaded ring is the same ring with the gate of one sky130_fd_pr__nfet_01v8 (W = 1 um, L = 1 um) on
every one of its N = 21 stage outputs, the enable gate's included, and with source, drain and body
on ground. Its direct chain carries the same loads on every output. The gate capacitance of the
load device over the full swing is

.. code-block:: text

   Cg = Cs(loaded) - Cs(reference)

The direct reference ramps the gate of the same device alone from 0 to Vdd in 1 ns, with source,
drain and body on ground, and integrates the gate current over the ramp and 0.5 ns of settling.
Cg(direct) is that charge over Vdd. The run fails when the gate does not reach Vdd, when the run
ends early, or when the current left at its end exceeds 0.1% of the mean ramp current. At tt,
1.80 V, 25 C, ramps of 0.5 ns, 1 ns and 2 ns with steps of 4 ps, 2 ps and 1 ps agree within
0.002 fF in test_nfet_gate_capacitance_at_tt, which holds them to 0.02 fF.

5. Supply and temperature sweep
===============================

5.1 Grid
--------

``judro sweep`` runs the thirteen rings (the six hd cells, their six hdll twins and the loaded inv_4
ring) and the pair's charge run over a grid of the tt section. Each ring is one task, so one session loads its deck once
and steps through every point with ``alter`` and ``option temp``. Tasks run one to a worker
process, slowest cell first, and every point is cached as it finishes, so an interrupted sweep
resumes from the cache with nothing lost. ``judro playback`` runs one cell's rings under signoff,
and a ring alone on more cores than rings is split into sessions that share its points, each
point in one session, so the ring does not hold one core while the others idle. The sweep leaves
out the chain run with the added load, which serves only the corner report. The grids are set in
judro.toml and given below.

.. list-table::
   :header-rows: 1

   * - grid
     - supplies
     - temperatures
     - fit points
     - held-out points
   * - full (``judro sweep``)
     - 1.00 V to 1.95 V in steps of 0.05 V
     - -40, -15, 10, 25, 50, 75, 100 and 125 C, and 150 C as an extrapolation
     - every second point of each axis from the first, with the last added (11 by 5)
     - the other 105 points inside -40 C to 125 C
   * - sample (CI)
     - 1.20, 1.40, 1.60, 1.80 and 1.95 V
     - -40, 25, 75 and 125 C
     - all 20
     - (1.30 V, -7.5 C), (1.70 V, 50 C), (1.875 V, 100 C) and (1.50 V, 112.5 C)

Every temperature outside -40 C to 125 C, the models' range, is flagged as an extrapolation on
every progress line, report row and table column that carries it, and in ``judro rings`` tables
and messages. Such points take no part in the fit, the slopes or the playback. A supply above the
kit's highest shipped supply of the ring's library (section 6.5) is flagged on its rows in the same
way, but it stays in the fit.

5.2 Fit and held-out playback
-----------------------------

The fit is a tensor-product cubic spline through log(d_stage) at the fit points (scipy's
``RectBivariateSpline`` with kx = ky = 3 and no smoothing), one per ring. It is evaluated only
inside the box of the fit points. At each held-out point two figures are compared with the direct
chain run at that point, the ring's own d_stage and the fit's prediction, each as a share of the
bound of 5% or 2 ps, whichever is larger. A fit point that failed leaves the ring without a fit,
and a held-out point that failed leaves it without a worst error, each with its reason.

5.3 Temperature inversion
-------------------------

At each supply the slope of the measured d_stage against temperature is the least-squares slope
over the grid's temperatures inside the models' range, with its standard error. A slope smaller
than its standard error counts as zero. The inversion supply lies where the slope changes sign.

* Neighbouring supplies of opposite sign give the supply where the linear interpolation of the
  slope crosses zero.
* A run of zeros between opposite signs gives one inversion at the middle of the run, and a run
  between like signs gives none.
* A run of zeros at either end of the range is reported as an inversion possible from that
  supply, unresolved, and never as no inversion.
* A ring with no change of sign and no zeros at an end is reported as "no inversion between
  1.00 V and 1.95 V".

The delay can turn within the temperature range, so the report also gives, at each swept
temperature, the supplies at which the fit's dd/dT is zero. They are found on a 1 mV scan of the
fit's supply range and refined by bisection. A slope of log(d_stage) below 1e-7 per kelvin counts
as zero, and a scan that finds no other value fails. A touch of zero without a change of sign, and
two zeros closer than 1 mV, are not found.

6. Liberty
==========

6.1 Arc deck and runs
---------------------

The arc deck (decks/arc.spice) holds one cell from the committed extracted netlist, an ideal
source on every input, the supply on VPWR and VPB, ground on VGND and VNB, and a load capacitor on
Y. One libngspice session per cell and corner serves every run of that cell. Each edge of the
switching input is a transient of its own. It starts at the DC operating point with the side
inputs at their levels and the switching input at the level that the edge leaves, so every edge
is that of a settled cell. The ramp is straight, and its 20% to 80% span equals the slew index
times slew_derate_from_library, so with the header's thresholds the 0% to 100% ramp lasts the
slew over 0.6. Delays run from the input's 50% crossing to the output's, and a transition is the
time between the output's 20% and 80% crossings over the derate. The output must cross each level
exactly once and end within 1% of its rail, or the run is repeated with twice the settle time, at
most five times.

The time step is 1/20 of the output transition measured at the next smaller load, held between
2 ps and 10 ps, and 1/20 of the ramp at the smallest load. A run whose output transition asks for
a finer step than the one it ran with is run once more with the step taken from that transition.
A run that ngspice ends at its own stop time with "Timestep too small" is run once more with the
stop time on a whole number of steps (design review B14).
The ramp alone set 7.1 ps at the 85.6 ps slew and 0.5 fF, where inv_4's output falls in 16.3 ps
at tt, and the fall transition read 17.65 ps there against 16.53 ps at half the step (design
review B11). A probe on nand2_1 at tt against a
0.1 ps step (batch runs, not committed) found delay errors up to 0.16 ps with a 2 ps step at 10 ps
input slew, and up to 0.03 ps with a 10 ps step on edges of 770 ps. A cell's functions and its arcs come from the function
string of the kit's library. Every input vector that sensitises an input to Y is a side state of
that input, and an input whose states give both senses (mux2i_1's S, xnor2_1's A and B) gets one
timing group per sense with the states as its ``when``.

A run of some cells (``judro liberty --cell NAME``) merges them into the corner's written
library and its copy in full/. Each cell's group comes from the run, or goes where the run leaves
the cell out, and every other cell's group stays byte for byte. The templates of both are kept. A
corner whose library does not exist yet, or whose header differs from the run's, is refused with
the reason and left as it was.

6.2 Grid
--------

The slew axis runs log-spaced from 10 ps to 1.5 ns in 8 points. The load axis runs log-spaced in 8
points from 0.5 fF to the cell's own max_capacitance, the load at which the slowest output
transition over every arc, state and edge reaches the header's default_max_transition (1.5 ns) at
1.5 ns input slew. It is found by regula falsi to 0.2% of that transition, in a bracket that
starts at 5 fF and 50 fF. Where the transition already passes 1.5 ns at 5 fF, as for the hdll
mux2i_1 and xnor2_1 at tt_n40C_1v20 (3.76 fF and 3.74 fF), the low end halves down to 0.5 fF,
and a cell that passes 1.5 ns there fails its run.

After the first grid each slew and load interval is tested at its midpoint, where a cubic through
the four nearest points must meet the chord within 2.5% of the value or 1 ps, half the
between-point bound. Every interval that misses gains its midpoint, worst first, in passes until
none misses, at most three passes and 20 points on an axis ([liberty] ``refine_passes`` and
``max_points``). Once the cubics are met, runs check the table between points. In each timing
group every cell of the grid is scored by how far the cubics of its two rows and its two columns
leave their chords, over both edges and both the delay and the transition tables, and the two
cells with the highest scores (``between_checks``) are run at their centres, the log midpoints of
both intervals, with every side state. The group's delay and transition there, by the rules
below, must meet 5% or 2 ps against the table's bilinear value. A cell that misses gains the
midpoints of both its intervals, and the passes go on. A miss left after the last pass is printed
with the run and stands in the run's ``between`` figures, and the worst ratio of each cell shows
in the table that ``judro liberty`` prints.

The written libraries of both cell libraries hold 8811 grid points, against 8664 with one pass and
12 points an axis, and the largest grid is 13 slews by 15 loads (inv_4). Their runs between points
found no miss at the last pass. A probe run (its script is not committed) ran every side state at
the centre of every cell of every timing table of the 81 written cells, 72760 delay and transition
comparisons, on the libraries of 7ddb99e: none misses 5% or 2 ps, and the worst, inv_4's falling
delay at hd ff_n40C_1v65, 1294 ps and 4.831 fF, reads 25.24 ps against a run's 26.64 ps, 0.70 of
the bound.

At every grid point and output edge the delay and the energy are those of the side state with the
largest delay, and the transition is the largest over the side states. o21ai_2's B1 needs this: its
three states rise within a picosecond of one another, closer than a run tells them apart, while
with A1 high and A2 low the inner node of the pull-up stack hangs on Y and the edge ends 5% to 20%
slower.

That node, and those of mux2i_1 whose data input is not selected and low, hang on Y through a pfet
whose gate is low. While Y is low they go on falling for microseconds, so the rising edge of Y
that follows depends on how long the input stayed high before it fell. Runs that start at the
operating point hold the input high for ever. At hd tt_025C_1v80, 10 ps and 0.5 fF, mux2i_1's A1
rise_transition with A0 low reads 81.06 ps after a 0.2 ns hold and 91.47 ps after 10 ns (a probe
on the arc deck with a 0.5 ps step, not committed), and 105.77 ps from the operating point
(tests/test_settled_edges.py). A table of settled runs therefore lies above the edge of an input
that switches often.

6.3 Pins, leakage and energy
----------------------------

Pin capacitance is the charge that the switching input's source delivers over an edge divided by
the supply, at the slew nearest 100 ps and the smallest load, the largest over side states. The
rise and fall values are written, and ``capacitance`` is their mean. Leakage is the supply power at
the operating point of every input vector, written per state with its ``when`` and as the cell's
mean. Its operating point is solved with abstol=1e-16, vntol=1e-9 and reltol=1e-6, because a
state leaking 1e-14 A lies far below the abstol of 1e-12 A of every other run. With the common
options, nand4_1 at ss_n40C_1v60 with A and C high reads 0.0069 pW, where 2.86 pW is the solution
(2.87 pW at abstol=1e-18). The internal energy of an edge is the supply charge over its half less
the resting current, times the supply, less the load's CV^2 where the output rises. At the largest
loads the rise_power entries are not settled, and they fail a second run: in hd inv_4 at
tt_025C_1v80 they change sign from one load to the next over the last three loads (206, 385 and
563 fF), and at 85.6 ps and 562.8 fF the table gives -0.0495 pJ where a second run of the rising
edge, settled for over 100 ns, gives a positive energy. The falling edges agree. Area comes from
the FIXED_BBOX of the kit's layout, and for a library without Magic layouts from the SIZE of the
cell's LEF macro. For the hd inv_4 both give 6.256 um2 (test_liberty.py).

6.4 Cells and corners left out
------------------------------

A cell whose median absolute error against the kit's tables passes 10% at a corner is left out of
that corner's library, and a corner at which every cell misses gets no library. Each is listed in
judro.toml ``[liberty.left_out]`` and in signoff/pending with its measured median. The medians come
from ``signoff run signoff/kit_error.toml --only reference,arcs``, which judges libraries of every
cell (build/liberty/full/) at every shipped corner, and reports/kit_error.md holds them with each
cell's median, and the compass of reports/liberty.md gives every corner by cell. The table gives
signoff's median over every cell of a corner and the cells written, from the libraries that
``judro liberty`` wrote at 7ddb99e, as the kit-error report gives them. Of the 96 cell and corner
pairs at shipped corners 23 are written, and every cell is written at the four unshipped points.

.. list-table::
   :header-rows: 1

   * - corner
     - kit median
     - written
     - left out
   * - tt_025C_1v80
     - 4.20%
     - inv_4, nand2_1, o21ai_2, mux2i_1, xnor2_1
     - nand4_1
   * - tt_100C_1v80
     - 3.55%
     - inv_4, nand2_1, o21ai_2, mux2i_1, xnor2_1
     - nand4_1
   * - ss_n40C_1v28
     - 14.79%
     - inv_4, o21ai_2
     - nand2_1, nand4_1, mux2i_1, xnor2_1
   * - ss_n40C_1v35
     - 12.45%
     - inv_4
     - nand2_1, nand4_1, o21ai_2, mux2i_1, xnor2_1
   * - ss_n40C_1v40
     - 12.37%
     - inv_4
     - nand2_1, nand4_1, o21ai_2, mux2i_1, xnor2_1
   * - ss_n40C_1v44
     - 12.70%
     - inv_4
     - nand2_1, nand4_1, o21ai_2, mux2i_1, xnor2_1
   * - ss_n40C_1v60
     - 10.94%
     - nand2_1, nand4_1
     - inv_4, o21ai_2, mux2i_1, xnor2_1
   * - ss_n40C_1v76
     - 8.41%
     - nand2_1, nand4_1, xnor2_1
     - inv_4, o21ai_2, mux2i_1
   * - ss_100C_1v40
     - 12.24%
     - none
     - every cell
   * - ss_100C_1v60
     - 11.78%
     - none
     - every cell
   * - ff_n40C_1v56
     - 15.36%
     - inv_4
     - nand2_1, nand4_1, o21ai_2, mux2i_1, xnor2_1
   * - ff_n40C_1v65
     - 15.60%
     - inv_4
     - nand2_1, nand4_1, o21ai_2, mux2i_1, xnor2_1
   * - ff_n40C_1v76
     - 15.84%
     - inv_4
     - nand2_1, nand4_1, o21ai_2, mux2i_1, xnor2_1
   * - ff_n40C_1v95
     - 16.31%
     - none
     - every cell
   * - ff_100C_1v65
     - 19.25%
     - none
     - every cell
   * - ff_100C_1v95
     - 17.62%
     - none
     - every cell

The tables sit 10% to 22% faster than the kit's on the falling edge at ss and 15% to 20% slower on
the rising edge at ff, while signoff's own runs agree with them within 5% or 2 ps. The same arcs
on the kit's schematic netlists end further from the kit at ss, so the distance lies between the
model sections and the kit's tables, not in the extraction (design review S6, the kit-error report
section 7). Case S5 traces nand2_1's rising edge at tt to a finger resistance that changes with
the cell.

The hdll twins are written at the three corners for which the kit ships sky130_fd_sc_hdll and at
the four unshipped points, by the same rule. Their medians come from ``signoff run
signoff/kit_error_hdll.toml --only reference,arcs`` on the twins' libraries of every cell, which
``judro liberty`` wrote at 7ddb99e for the kit-error report. The table gives signoff's median over
every twin of a corner and the twins written. Of the 18 twin and corner pairs at shipped corners 10
are written.

.. list-table::
   :header-rows: 1

   * - corner
     - kit median
     - written
     - left out
   * - tt_025C_1v80
     - 4.35%
     - inv_4, nand2_1, o21ai_2, mux2i_1, xnor2_1
     - nand4_1
   * - ss_n40C_1v44
     - 12.31%
     - inv_4, o21ai_2, xnor2_1
     - nand2_1, nand4_1, mux2i_1
   * - ff_100C_1v95
     - 12.13%
     - inv_4, o21ai_2
     - nand2_1, nand4_1, mux2i_1, xnor2_1

Every twin is written at the four unshipped points, so 34 of the 42 twin and corner pairs are
written. At tt_n40C_1v20 the output transition of mux2i_1 and xnor2_1 already reaches 1.80 ns and
1.81 ns at the 5 fF start of the max_capacitance search, so the search goes below it (section 6.2,
design review B21). The kit medians of the written libraries are 3.79% at tt_025C_1v80, 5.62% at
ss_n40C_1v44 and 7.85% at ff_100C_1v95 (``signoff run signoff/liberty_all_hdll.toml`` on the
libraries of ``judro liberty`` at 7ddb99e, reports/liberty.md). Over every cell the hd cells read
12.70% at ss_n40C_1v44 and 17.62% at ff_100C_1v95, and the twins 12.31% and 12.13% (the kit-error
report at the same commit). The twins' falling edge lies as far from the kit as the hd cells', and
their rising edge, set by pfets of L = 0.18 um, differs (design review S6).

6.5 Corners
-----------

Libraries are written at every corner for which the kit ships a sky130_fd_sc_hd library, so that
their tables can be held to the kit's, and at four points that the kit does not ship. The shipped
corners are read from the kit's file list (sky130_fd_sc_hd__CORNER.lib, without the second
``_ccsnoise`` views), and each corner's supply and temperature from its library's
``operating_conditions``, ``nom_voltage`` and ``nom_temperature``, which must agree with the name
to 1e-6 of a volt or a degree. The model section is the name's first field. A garbled name, a header
without those attributes and a library named for another kit stop every command. ``judro
corners`` prints the table below from the same reading.

.. list-table::
   :header-rows: 1

   * - section
     - temperature
     - supplies
     - kit ships it
   * - tt
     - 25 C, 100 C
     - 1.80 V
     - yes
   * - ss
     - -40 C
     - 1.28, 1.35, 1.40, 1.44, 1.60, 1.76 V
     - yes
   * - ss
     - 100 C
     - 1.40, 1.60 V
     - yes
   * - ff
     - -40 C
     - 1.56, 1.65, 1.76, 1.95 V
     - yes
   * - ff
     - 100 C
     - 1.65, 1.95 V
     - yes
   * - tt
     - 85 C, 25 C, -40 C, 150 C
     - 1.80, 1.50, 1.20, 1.80 V (tt_085C_1v80, tt_025C_1v50, tt_n40C_1v20, tt_150C_1v80)
     - no

Only the four unshipped points are typed in judro.toml (``[liberty] unshipped``), where every cell
is written because no kit median exists to leave one out. The ring benches run at tt_025C_1v80,
ss_n40C_1v60 and ff_n40C_1v95. The sign-off files that name every corner
(signoff/kit_error.toml, signoff/kit_error_schematic.toml and signoff/liberty_all_corners.toml,
which signoff/liberty_all.toml includes) are generated by ``judro corners --write``, and ``make
test`` fails when a committed one differs from a fresh one.

The twins of sky130_fd_sc_hdll are written at the three corners for which the kit ships an hdll
library, tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, read from the gzipped files of its nldm
folder in the same way, and at the same four unshipped points. signoff/kit_error_hdll.toml and
signoff/liberty_all_hdll_corners.toml, which signoff/liberty_all_hdll.toml includes, are
generated with the others. The kit ships no schematic netlist of hdll, so the schematic comparison
covers the hd cells alone.

CI writes the libraries of a fixed sample of corners (``judro liberty --sample``, the
``[liberty.sample]`` of judro.toml), so that it ends within 60 minutes on two cores. The sample
holds tt_025C_1v80 and ss_n40C_1v60 of sky130_fd_sc_hd, two shipped corners whose libraries are
compared with the kit's tables, at the two ends of the corners that write a library, and every
twin at tt_025C_1v80 of sky130_fd_sc_hdll. A sample of a few twins would not serve, because
inverters and XNOR2 build affine functions only, so the adder's carry has no mapping, and abc
refuses a library of two cell kinds (design review B7). ``make liberty-all`` writes every corner
of both libraries, and ``make signoff-all`` judges every written library with
signoff/liberty_all.toml and signoff/liberty_all_hdll.toml, which run CI's library checks on every
library and the hd timed paths at every corner of ``[paths]``.

150 C lies outside the models' range of -40 C to 125 C. Its library carries a ``comment`` that says
so, and every line of ``judro liberty``, ``judro libcheck`` and ``judro paths`` and every report row
that names the corner is marked "extrapolated, outside the models' -40 C to 125 C".

Every point is checked as it is read, before any model is loaded. Its supply must be a finite
number above 0 V, and its temperature must be finite and not below absolute zero (-273.15 C). The
check covers the ``[[corner]]`` entries, the corners that the kit ships, the sweep grids with their
held-out points, ``judro rings --point`` and the point that signoff gives ``judro bench``. A point
that fails stops the command with exit status 2, and the message names the entry and the value.

The highest supply of the corners that the kit ships is read for each cell library from the same
file list, and it is 1.95 V for both sky130_fd_sc_hd and sky130_fd_sc_hdll. A point above it is
accepted and marked "extrapolated, above the kit's highest shipped supply of 1.95 V" wherever the
mark for 150 C appears, and its library's ``comment`` says so. A supply of exactly 1.95 V is not
marked. A table that holds several libraries whose highest supplies differ names each library that
the point lies above.

6.6 Yosys, OpenSTA and SDF
--------------------------

sta/map.tcl maps designs/parity8.v and designs/adder4.v onto one library, or onto several read
together, with ``abc -liberty`` (one ``-liberty`` for each library) and the script
``+strash;dc2;dch,-f;map;topo``, because abc's default script crashes on a library without a
buffer. abc maps by the library's delays, so the mapped netlist can differ between corners.

abc refuses a library of fewer than three function classes ("Library with only 2 cell classes
cannot be used") and drops the inversions of a library without an inverter, and every corner that
leaves cells out can hold such a library. These libraries are mapped with ``abc -g`` onto the
Yosys gate types that their cells can make, then by a techmap, written from the cells' functions,
onto those cells. The gate types come from each cell's Liberty function with inputs tied
together, so a nand2_1 with both inputs on one net serves as the inverter, and of two cells that
make one gate type the one with fewer tied inputs, then the smaller area, is taken. A library whose
cells cannot build every function (one of Post's five classes is missing, as with inv_4 or
xnor2_1 alone) is refused before Yosys runs. Every mapped netlist, on either path, is proven equal
to its design by sta/equiv.tcl (``equiv_make``, ``equiv_simple``, ``equiv_induct`` and
``equiv_status -assert``) with the cells read with their Liberty functions, and an unproven output
bit fails the mapping. On ss_n40C_1v60 (nand2_1 and nand4_1) both designs map onto nand2_1 alone,
47 and 48 cells, and are proven equal (test_sta.py on the committed library). The six libraries
that hold inv_4 alone (ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ff_n40C_1v56, ff_n40C_1v65 and
ff_n40C_1v76) build neither design and are refused, and they stand in signoff/pending.

Every hdll library builds both designs, and every mapping is proven equal to its design and timed
with SDF in test_sta.py. The table gives the cells of each mapping, from ``map_design`` of
judro/timing/sta.py at ab54eb2 on the committed hdll libraries (script not committed). At
ss_n40C_1v44 parity8 takes xnor2_1 and inv_4 alone, because parity is an affine function.

.. list-table::
   :header-rows: 1

   * - corner
     - cells of the library
     - mapping
     - parity8
     - adder4
   * - tt_025C_1v80
     - inv_4, nand2_1, o21ai_2, mux2i_1, xnor2_1
     - ``abc -liberty``
     - 27 nand2_1, 8 inv_4, 4 xnor2_1
     - 12 nand2_1, 8 inv_4, 7 xnor2_1, 1 o21ai_2
   * - tt_085C_1v80, tt_150C_1v80
     - all six
     - ``abc -liberty``
     - 17 nand2_1, 10 nand4_1, 8 inv_4
     - 12 nand2_1, 8 inv_4, 7 xnor2_1, 1 o21ai_2
   * - tt_025C_1v50
     - all six
     - ``abc -liberty``
     - 17 nand2_1, 10 nand4_1, 8 inv_4
     - 12 nand2_1, 7 inv_4, 7 xnor2_1, 1 o21ai_2
   * - tt_n40C_1v20
     - all six
     - ``abc -liberty``
     - 17 nand2_1, 10 nand4_1, 8 inv_4
     - 20 inv_4, 14 nand2_1, 4 o21ai_2, 4 xnor2_1
   * - ss_n40C_1v44
     - inv_4, o21ai_2, xnor2_1
     - ``abc -g``
     - 7 xnor2_1, 1 inv_4
     - 8 o21ai_2, 8 xnor2_1, 4 inv_4
   * - ff_100C_1v95
     - inv_4, o21ai_2
     - ``abc -g``
     - 39 o21ai_2, 8 inv_4
     - 28 o21ai_2, 20 inv_4

Libraries read together go to every tool. Yosys reads each with ``read_liberty``, abc and ``stat``
take each with its own ``-liberty``, the equivalence proof reads the functions of all of them, and
OpenSTA reads each before the netlist and its SDF. A cell is named in full, so it must lie in
exactly one of the libraries. A cell found in two of them fails the mapping, and a cell found in
none fails the mapping, the path report and the SDF lookup with its name and the libraries searched.
Onto the hd and hdll libraries of tt_025C_1v80 read together abc takes hd cells alone for both
designs, the same cells as on the hd library alone, because they are the faster (adder4 arrives at
780 ps on the hd library and at 891 ps on the hdll one). The mixed case is therefore written as
tests/cases/sta_adder4_mixed.v (generated by tests/cases/mixed_cases.py), an adder4 of 24 cells
whose carry chain changes library at every bit. It is proven equal to adder4, timed by OpenSTA with
SDF read back, and its longest path is played back in ngspice (section 6.7).

The hdll header, read from the kit's hdll tt_025C_1v80 library, has ``slew_derate_from_library``
0.75 against 1 in hd, with the same 20% and 80% slew thresholds. OpenSTA rescales a transition that
passes from a cell of one library into a cell of the other by the two derates, so the 0.0504 ns at
the output of an hd inv_4 of the mixed adder reads 0.0673 ns at the hdll nand2_1 that it drives. The
port's transition indexes the table of the first cell directly, so in ngspice the start's straight
ramp takes the thresholds of that cell's library (40 ps is a 66.7 ps ramp into an hd cell and a
50 ps ramp into an hdll cell).

sta/paths.tcl reads the mapped netlist into OpenSTA with a virtual 10 ns clock and the
port constraints of judro.toml ``[paths]`` (40 ps input transition, 5 fF on every output), prints
the longest path and writes SDF with ``write_sdf -digits 6``. sta/sdf.tcl reads that SDF back onto
the netlist in a fresh OpenSTA, and every cell arc must be annotated. A warning or error line from
any of the tools fails.

Yosys prints its own warnings on the console, but abc's output reaches only the log that Yosys
writes with ``-l``, so every warning line of that log is read as well (``log_warnings`` in
judro/timing/sta.py). Two abc lines are accepted, and ``judro paths`` prints each one that a mapping
logged. Any other warning fails the mapping, the equivalence proof or the vector search.

.. list-table::
   :header-rows: 1

   * - accepted warning
     - reason
   * - ``ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").``
     - Every design here is combinational, which is what the line reports.
   * - ``ABC: Warnings: genlib library reader cannot detect the buffer gate.``
     - No written library holds a buffer cell, which is what the line reports. Every mapping is
       proven equal to its design all the same. The line is accepted only when the library
       holds no cell of one input whose output follows it.

One IOPATH of each SDF file is held to a lookup of the library's tables, each cell's tables and pin
capacitances read from its own library. The instance is the first in netlist order whose input is
a design input on an arc of one timing group, so its input slew is the port's transition. Its
load is the rise or fall capacitance of the pins on its output net, by the output edge, plus the
port load where the net is an output. The table is interpolated bilinearly, and each of the rise
and fall delays must agree within 1%.

6.7 Timed paths
---------------

``judro paths`` times the longest sensitised path of each design in ngspice at the nine corners
of ``[paths]``. The designs are an 8-bit parity tree (parity8), 4-bit and 8-bit ripple adders
(adder4, adder8, the latter with 17 inputs) and a 4 by 4 multiplier (mult4, ``assign p = a *
b``). In the multiplier every bit of a and b feeds four partial products that meet again further
on, so most of its longest paths are false.

The steps for one design and corner are:

1. OpenSTA lists the 2000 longest paths ([paths] ``path_count``) in order of slack, graph-based,
   with every pin's worst slew. A pin sequence is listed once for each set of edges along it
   (mult4's first 2000 paths at tt_025C_1v80 hold 330 pin sequences).
2. In that order, Yosys's SAT solver (``sat``) looks for a vector of the other inputs that
   sensitises the path (judro/timing/vectors.py). It reads a miter of two copies of the mapped netlist
   with the cells' Liberty functions, one with the start low and one with it high, that share
   the other inputs. A vector sensitises the path when every path net ends at the edge that the
   report gives and every side input of every path cell ends at a level under which the cell's
   output follows its path input. A side input may switch on the way, as it does where it fans
   out from the start. A side input on the net of its cell's path input is refused, because it
   cannot settle before that input switches. For a path that has a vector, one with every side
   input still is asked for as well and taken when it exists. The logic simulation of
   judro/timing/mapped.py checks every vector that the solver gives.
3. OpenSTA times the path again with the other inputs set by ``set_case_analysis``, the side
   arcs of the path's cells disabled, and every path pin named with its edge. The retimed path
   must run through the same pins with the same edges, or the vector is refused.
4. The mapped netlist is built as a deck (decks/path.spice) with every cell as its extracted
   subcircuit, the start driven by the straight ramp that the port's transition implies, the
   other inputs at their levels and 5 fF on every output. Every path net must cross 50% of the
   supply once, the way the report gives, and never back. Every side input of a path cell that
   crosses 50% must do so, each time, before that cell's path input crosses. A run that breaks
   either rule refuses the vector. The arrival is the time from the start's 50% crossing to the
   end's.
5. After a refusal the solver is asked for another vector of the same path that differs from the
   refused ones. After three refusals of one path ([paths] ``vectors_per_path``) the search goes
   on with the next path.

The solver is asked about one path, then two, four and so on up to 128 paths in one Yosys run,
one ``sat`` call each, so a design whose longest path is true costs two calls. The search stops
after 3000 calls ([paths] ``solver_calls``). A design with no sensitised path within the 2000
fails with that reason, and the run then fails.

The ss corners of ``[paths]`` are those whose written library builds the designs: ss_n40C_1v60
(nand2_1 and nand4_1), ss_n40C_1v76 (nand2_1, nand4_1 and xnor2_1) and ss_n40C_1v28 (inv_4 and
o21ai_2). The libraries of ss_n40C_1v35, ss_n40C_1v40 and ss_n40C_1v44 hold inv_4 alone, so the
mapping is refused before any run, and ff_n40C_1v95 has no library. The deck of an ss corner loads
the ss section of the kit's models and runs at the corner's supply and temperature. Under signoff
a paths bench runs once at each corner of its rows, with the model header of that corner's
section, and the run times the corners of ``[paths]`` in that section. CI runs the benches at
tt_025C_1v80 and ss_n40C_1v60.

On these small libraries every inverter is a NAND gate with its inputs on one net, which step 2
refuses as a side input, and the XORs and carries are built of NAND gates, so the longest paths
are mostly false. At four pairs no path of the first 2000 is sensitised. ``[paths.untimed]``
lists them with the reason, and signoff/pending names them. A listed pair is still searched, and it
ends as untimed only when the search finds no path. A listed pair that is timed fails the run until
it leaves the list. A probe run with ``path_count`` 20000 and ``solver_calls`` 30000 found adder4
at ss_n40C_1v28 at rank 2403 and nothing for the other three.

The table below gives the timed ss pairs, from the paths benches of ``signoff run
signoff/liberty_all.toml`` on the libraries of 7ddb99e (reports/liberty.md). The worst error,
+8.83%, is mult4's at ss_n40C_1v76, and every SDF lookup is within 0.001%.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - rank
     - path
     - ngspice
     - OpenSTA
     - error
     - graph-based
     - error
   * - parity8
     - ss_n40C_1v60
     - 129
     - d[0] rise to p rise, 6 cells
     - 644.4 ps
     - 624.2 ps
     - -3.14%
     - 632.5 ps
     - -1.85%
   * - parity8
     - ss_n40C_1v76
     - 10
     - d[0] fall to p rise, 3 cells
     - 609.5 ps
     - 659.5 ps
     - +8.20%
     - 659.5 ps
     - +8.20%
   * - parity8
     - ss_n40C_1v28
     - 1449
     - d[1] fall to p rise, 7 cells
     - 1637.2 ps
     - 1765.8 ps
     - +7.86%
     - 2295.1 ps
     - +40.19%
   * - adder4
     - ss_n40C_1v60
     - 585
     - ci rise to co rise, 8 cells
     - 1178.3 ps
     - 1192.4 ps
     - +1.20%
     - 1192.8 ps
     - +1.23%
   * - adder4
     - ss_n40C_1v76
     - 59
     - b[0] rise to co rise, 9 cells
     - 991.9 ps
     - 1068.3 ps
     - +7.70%
     - 1086.0 ps
     - +9.49%
   * - adder8
     - ss_n40C_1v60
     - 469
     - ci rise to co rise, 16 cells
     - 2432.9 ps
     - 2477.2 ps
     - +1.82%
     - 2477.6 ps
     - +1.84%
   * - adder8
     - ss_n40C_1v76
     - 58
     - b[0] rise to co rise, 17 cells
     - 1823.2 ps
     - 1943.2 ps
     - +6.58%
     - 1984.5 ps
     - +8.85%
   * - mult4
     - ss_n40C_1v76
     - 1096
     - a[0] rise to p[5] rise, 11 cells
     - 1797.4 ps
     - 1956.1 ps
     - +8.83%
     - 1965.4 ps
     - +9.34%

Step 3 is needed because OpenSTA's graph-based analysis gives every pin the slowest slew of all
arcs into it, whatever arc the path takes. At tt_n40C_1v20 an o21ai_2 on the adder's carry path
switches through B1, whose own output transition is 0.29 ns, but its pin takes the 0.80 ns of the
A1 and A2 arcs through two series pfets. The next nand2_1 then reads 484 ps against 244 ps at its
own slew and 271 ps in ngspice, and the whole path reads 5343 ps against 4669 ps (+14.4%). The
path-based arrival of step 3 reads 4668 ps. Both arrivals are reported, and the bound of 10% holds
the path-based one (section 8).

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - rank
     - path
     - ngspice
     - OpenSTA
     - error
     - graph-based
     - error
   * - parity8
     - tt_025C_1v80
     - 1
     - d[4] fall to p rise, 5 cells
     - 445.6 ps
     - 444.1 ps
     - -0.34%
     - 448.4 ps
     - +0.63%
   * - parity8
     - tt_025C_1v50
     - 1
     - d[1] fall to p rise, 5 cells
     - 605.3 ps
     - 568.6 ps
     - -6.07%
     - 569.0 ps
     - -6.00%
   * - adder4
     - tt_n40C_1v20
     - 1
     - b[0] rise to s[3] fall, 11 cells
     - 4655.4 ps
     - 4682.1 ps
     - +0.57%
     - 5354.1 ps
     - +15.01%
   * - adder8
     - tt_025C_1v80
     - 1
     - b[0] rise to s[7] rise, 17 cells
     - 1369.0 ps
     - 1374.6 ps
     - +0.41%
     - 1396.3 ps
     - +1.99%
   * - adder8
     - tt_n40C_1v20
     - 1
     - b[0] rise to s[7] fall, 19 cells
     - 7121.3 ps
     - 6909.4 ps
     - -2.98%
     - 8740.9 ps
     - +22.74%
   * - mult4
     - tt_025C_1v80
     - 617
     - b[3] rise to p[6] rise, 11 cells
     - 1498.5 ps
     - 1501.7 ps
     - +0.21%
     - 1507.5 ps
     - +0.60%
   * - mult4
     - tt_n40C_1v20
     - 440
     - a[1] rise to p[6] fall, 15 cells
     - 6902.7 ps
     - 6799.7 ps
     - -1.49%
     - 7614.9 ps
     - +10.32%

The table gives seven of the 24 paths, from the paths benches of ``signoff run
signoff/liberty_all.toml`` on the libraries of 7ddb99e (reports/liberty.md). The rank is
the path's place in OpenSTA's list. At tt_025C_1v80 mult4's longest listed path arrives at
1688.8 ps graph-based, so the longest sensitised one is 10.7% shorter. Every mult4 path timed has
one or two side inputs that switch. No vector was refused in ngspice. reports/liberty.md holds
all 24 paths with the runs that made them.

``judro paths --library sky130_fd_sc_hdll`` times adder4 on the twins' libraries at the five tt
corners of ``[paths.sky130_fd_sc_hdll]``, tt_025C_1v80 and the four unshipped points, with the
ports, steps and bounds of ``[paths]``. The twins are timed on one design to keep their CI bench
short. CI runs tt_025C_1v80 (bench paths_hdll_adder4 of signoff/judro_hdll.toml), and the other
points run from the command alone. ss_n40C_1v44 and ff_100C_1v95 are not corners of
``[paths.sky130_fd_sc_hdll]``, so judro paths does not time them. A path outside judro paths, whose
deck is not committed, fails at ff_100C_1v95: ten stages alternate inv_4 and o21ai_2, the o21ai_2
stages switching A1, A2 and B1 in turn with the other inputs tied so that each is sensitised, and
the stage that switches B1 has A1 and A2 both high. Driven by a ramp through its first cell and
loaded by a real cell, timed by OpenSTA on the written library and played back in ngspice on the
extracted cells, it is late in OpenSTA by more than 10% on the falling input, because B1's delay
tables hold its slowest side state, one of A1 and A2 high, while both high pull Y down faster. The
same path at ss_n40C_1v44 lies within 10%. Both corners stand in signoff/pending, as does parity8,
which every hdll library maps and OpenSTA times but which is not played back. The table gives the
five paths from the paths bench of ``signoff run signoff/liberty_all_hdll.toml`` on the libraries
of 7ddb99e. At every corner the first path of OpenSTA's list was sensitised with every side input
still, after two solver calls, no vector was refused, and the SDF lookup agreed within 0.002%. At
tt_n40C_1v20 the graph-based arrival is 15.6% over ngspice for the slew reason given above.

.. list-table::
   :header-rows: 1

   * - corner
     - rank
     - path
     - ngspice
     - OpenSTA
     - error
     - graph-based
     - error
   * - tt_025C_1v80
     - 1
     - b[0] rise to s[3] rise, 9 cells
     - 868.4 ps
     - 876.1 ps
     - +0.89%
     - 890.8 ps
     - +2.58%
   * - tt_085C_1v80
     - 1
     - b[0] rise to s[3] rise, 9 cells
     - 877.8 ps
     - 882.9 ps
     - +0.58%
     - 897.5 ps
     - +2.24%
   * - tt_025C_1v50
     - 1
     - a[1] fall to s[3] rise, 7 cells
     - 1544.6 ps
     - 1515.8 ps
     - -1.86%
     - 1520.5 ps
     - -1.56%
   * - tt_n40C_1v20
     - 1
     - b[0] rise to s[3] fall, 11 cells
     - 5780.6 ps
     - 5887.1 ps
     - +1.84%
     - 6682.8 ps
     - +15.61%
   * - tt_150C_1v80
     - 1
     - b[0] rise to s[3] rise, 9 cells
     - 880.5 ps
     - 884.5 ps
     - +0.46%
     - 898.8 ps
     - +2.08%

The mixed adder of section 6.6 (tests/cases/sta_adder4_mixed.v) is timed the same way at
tt_025C_1v80 by test_paths.py, on the extracted cells of both libraries. Its longest path, a[0] fall
to s[3] rise through nine cells of both libraries, is the first of OpenSTA's list and reads
1009.9 ps in OpenSTA against 1031.4 ps in ngspice (-2.08%, the test's printed line at ab54eb2).

7. Signatures and baselines
===========================

7.1 Signature
-------------

A signature is one row per cell and corner, measured by ``judro signature`` at the three ring
corners. The cells are those of the ``[drift]`` libraries, the six of sky130_fd_sc_hd and their
sky130_fd_sc_hdll twins (section 14), each named in full in every file and report. Tables give a
twin's short name with its library's last word, such as nand2_1 (hdll). The table lists the
figures of a row.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - kind
   * - d_ring, d_stage, Cs, Rsw
     - the cell's ring at the corner (section 3), without the added-load chain
     - one kind each
   * - ratio
     - d_stage over the hd inv_4 ring's d_stage at the same corner and setting
     - ratio
   * - cell_rise and cell_fall of every timing group
     - the arc deck at the reference point, the slowest side state as in the Liberty tables
     - delay
   * - rise_transition and fall_transition of every timing group
     - the same runs, the slowest side state's, where the Liberty tables take the largest over the
       side states (section 6.2)
     - transition
   * - rise_capacitance and fall_capacitance of every input
     - the same runs, largest over the runs that switch the input
     - capacitance

The reference point is the fourth slew of the Liberty axis before refinement (85.6 ps) and the
first load (0.5 fF), set once in judro.toml ``[drift]`` and written into every row. Every cell's
grid holds it whatever its max_capacitance, and the run is the first of its table row, so the
cache of ``judro liberty`` serves it. A non-unate input names each group by its sense
(cell_rise_S_pos, cell_rise_S_neg). The rings of a signature are the ring benches' own runs, at
one tenth of the estimated stage delay (section 7.3), so a ring run once serves both.

Each row also records what the run depended on: the corner's section, supply and temperature,
the SHA-256 of the resolved model text of the section, the option line, the digests of the
cell's netlist and of the frozen enable gate, the digests of decks/ring.spice and decks/arc.spice,
and the ngspice version with the digest of libngspice.

Every ring's enable gate comes from baselines/sky130_fd_sc_hd__nand2_1.spice, a copy of the
committed nand2_1 netlist that ``judro baseline`` writes. The deck renames its subcircuit, so
nand2_1's own ring holds the committed nand2_1 as its like stages and the frozen copy as its
enable gate. A change to the committed nand2_1 therefore moves the nand2_1 ring alone. The twins'
rings take the same frozen hd nand2_1, so a change to the hdll nand2_1 moves its own ring alone.
Each cell's runs go to a new folder of its own under build/runs/ (section 2), named with the
library's last word for a twin (signature-ring-nand2_1_hdll-tt_025C_1v80-k2x8q1zd), so that the
folders of the two decks of one short name can be told apart.

7.2 Baselines
-------------

``judro baseline`` writes the frozen enable gate and baselines/CORNER.csv at tt_025C_1v80,
ss_n40C_1v60 and ff_n40C_1v95, each naming its generator and commit in its first line. Every file
holds a row of every cell of both libraries, whatever a later run narrows to. The runs
use the new enable gate from build/ until every one has passed, and a failed run writes nothing.
Times are in ps, capacitances in fF and Rsw in kohm. A change of the code that moves a baseline
comes with new baselines in the same commit and the reason in its message.

7.3 Repeatability and the drift limits
--------------------------------------

``judro repeatability`` (``make repeatability``, outside CI) measures every figure of every cell
of both libraries at the three ring corners under twelve settings: reltol 1e-3, 1e-4 and 1e-5,
method trap and gear, and a maximum ring step of 1/10 and 1/20 of the estimated stage delay. The
arc deck's step scales with the ring's. The figures are those that ``judro drift`` compares
(section 7.4): inv_4's as measured, and every other cell's over the hd inv_4's of the same corner
and setting, ratio as measured and d_stage left out. A quotient spreads less than its two figures
where the cell and inv_4 move together under a setting, and more where they move apart. The
spread of a figure is (max - min) / median over the settings, and the limit of each figure kind is
three times its worst spread over every hd cell, corner and figure, so the twins never move an hd
limit. The target for the ratio is 3%, the tracking resolution of the paper. A failed, missing or
garbled figure fails the study, and nothing is written. The whole study runs on a committed tree
only, so that its run can be repeated. baselines/limits.toml holds the limits with the run that
made them, the digests of both deck templates and the bench settings, and a limits file measured
on another bench stops ``judro signature`` and ``judro drift``.

Where the twins' worst spread of a kind passes the hd cells' worst spread of that kind, the twins
take their own limit of the kind, three times their own worst spread. baselines/limits.toml holds
it in ``[limits.sky130_fd_sc_hdll]`` beside the hd limit, and ``judro drift`` holds the twins'
figures of that kind to it. Elsewhere the hd limit holds for the twins too. The 3% target holds
for the twins' own ratio limit as well. A limits file whose own limit is not a positive number,
lies within the hd limit of its kind, names an unknown kind or names no library of ``[drift]``
besides sky130_fd_sc_hd stops ``judro signature`` and ``judro drift`` before any run.

The first study ran the signature's rings at 1/5 of the stage delay with a matrix of 1/5 and
1/10, and its ratio limit came to 3.16%, over the target (design review B13). The step was halved,
and the ring benches run at the same step. The table gives the limits of the study that
baselines/limits.toml holds (``judro repeatability --jobs 4`` at 864d95c, 2623 s for 72 sessions
on four workers). Its hd limits equal those of the study of the six hd cells before it
(``judro repeatability --jobs 8`` at 6ed6fec, 604 s on eight cores) in every kind. The last column
gives the limits of the study before that (2334570 with changes not committed), whose spreads were
of absolute figures. d_stage is compared for inv_4 alone, and the other cells' quotients spread
less than their absolute figures where they move with inv_4 under a setting.

.. list-table::
   :header-rows: 1

   * - kind
     - worst spread
     - where
     - limit
     - limit before
   * - d_ring
     - 0.522%
     - xnor2_1 at ss_n40C_1v60
     - 1.57%
     - 1.94%
   * - d_stage
     - 0.231%
     - inv_4 at ff_n40C_1v95
     - 0.694%
     - 1.96%
   * - ratio
     - 0.508%
     - o21ai_2 at ss_n40C_1v60
     - 1.52%
     - 1.52%
   * - Cs
     - 1.59%
     - o21ai_2 at ss_n40C_1v60
     - 4.77%
     - 5.14%
   * - Rsw
     - 1.90%
     - o21ai_2 at ss_n40C_1v60
     - 5.70%
     - 6.36%
   * - delay
     - 1.21%
     - mux2i_1 cell_fall_S_neg at ff_n40C_1v95
     - 3.63%
     - 3.71%
   * - transition
     - 0.931%
     - mux2i_1 fall_transition_S_neg at ff_n40C_1v95
     - 2.79%
     - 4.23%
   * - capacitance
     - 0.271%
     - mux2i_1 rise_capacitance_S at ff_n40C_1v95
     - 0.814%
     - 0.834%

The next table gives the twins' worst spread of each kind in the same study and the limit that
holds for them. The twins spread wider than the hd cells in d_ring, ratio and capacitance, by 7%
to 12% of the hd worst spread, and take their own limits of those kinds. They have no d_stage
figure.

.. list-table::
   :header-rows: 1

   * - kind
     - twins' worst spread
     - where
     - twins' limit
   * - d_ring
     - 0.560%
     - xnor2_1 (hdll) at ss_n40C_1v60
     - 1.68%, own
   * - d_stage
     - none
     -
     - 0.694%, hd
   * - ratio
     - 0.542%
     - o21ai_2 (hdll) at ss_n40C_1v60
     - 1.63%, own
   * - Cs
     - 0.311%
     - xnor2_1 (hdll) at tt_025C_1v80
     - 4.77%, hd
   * - Rsw
     - 0.399%
     - o21ai_2 (hdll) at ss_n40C_1v60
     - 5.70%, hd
   * - delay
     - 1.11%
     - mux2i_1 (hdll) cell_fall_S_neg at ff_n40C_1v95
     - 3.63%, hd
   * - transition
     - 0.826%
     - mux2i_1 (hdll) fall_transition_S_neg at ff_n40C_1v95
     - 2.79%, hd
   * - capacitance
     - 0.304%
     - mux2i_1 (hdll) rise_capacitance_S at ff_n40C_1v95
     - 0.911%, own

The loosened-reltol run (reltol 1e-3 in place of 1e-4) is one column of the matrix, so it lies
within the limits by construction. reports/repeatability.md gives that column's worst move of each
kind against its limit, the spread of every kind by cell and corner, and the settings of each
extreme.

The ring's step alone moves d_stage. In the study at 6ed6fec inv_4's d_stage at tt_025C_1v80 read
+0.83% against the direct chain at 1/5 of the stage delay, +0.17% at 1/10 and -0.01% at 1/20, and
a ring run at 1/10 took 1.89 times the time points of one at 1/5 (1.32 times the seconds), at 1/20
3.76 times. Over the six cells and three corners d_stage lies between -0.94% and +0.42% of the
direct chain at 1/10, the step of every ring, against -0.83% to +1.13% at 1/5. Over the twins in
the study at 864d95c it lies between -1.13% (o21ai_2 at ff_n40C_1v95) and +0.40% (nand2_1 at
ss_n40C_1v60) at 1/10.

7.4 Drift and its cause
-----------------------

``judro drift --corner NAME`` measures fresh signatures at one corner and compares them with
baselines/NAME.csv under baselines/limits.toml. A change is given as ``--section S``, ``--models
FILE`` (a combined model file read by section), ``--option KEY=VALUE`` for a key of ``[spice]``,
or ``--netlist FILE`` for a cell's netlist, and a change made in judro.toml or in a committed
netlist is read from there. inv_4 is compared in absolute figures. Every other cell, each twin
included, is compared as its figures over the hd inv_4's: ratio as measured, d_ring, Cs and Rsw
over inv_4's ring, and each arc and pin figure over inv_4's figure of the same name on pin A.
d_stage of the other cells is left out, because its ratio to inv_4 is ratio. Each figure is held
to the limit of its kind, and a twin's figure to the twins' own limit of its kind where the study
set one (section 7.3).

The options below choose the corners and cells of a run, and ``judro signature`` takes the same
ones. inv_4 runs in full at every corner that a run measures, whatever the options. A baseline
holds every cell's row, and a narrowed run compares only the cells that it measured.

.. list-table::
   :header-rows: 1

   * - option
     - corners
     - cells
   * - none
     - the three ring corners
     - every cell of both libraries
   * - ``--corner NAME``
     - NAME, once per option
     - every cell of both libraries
   * - ``--library NAME``
     - as the other options give them
     - the cells of library NAME and inv_4
   * - ``--sample``
     - the corners that ``[drift.sample]`` lists
     - at each corner, the cells of the libraries whose entry lists it, and inv_4

``[drift.sample]`` in judro.toml names, for each ``[drift]`` library, the ring corners that CI
measures: sky130_fd_sc_hd at tt_025C_1v80 and ss_n40C_1v60, and sky130_fd_sc_hdll at
tt_025C_1v80 alone, so that CI ends within 30 minutes on two cores (design review M2, section 15).
``make drift-all`` runs every cell at every ring corner, ff_n40C_1v95 included. A
library of the sample that ``[drift]`` does not list, a ``[drift]`` library without an entry, an
empty list, a corner listed twice and a corner that is not a ring corner each stop judro.toml
from loading. A library listed twice is refused by the TOML reader itself. ``--sample`` and
``--corner`` exclude each other.

inv_4 runs in full, its ring, arcs and pins, together with the other cells' arcs and pins,
before anything is decided. When one of inv_4's figures moves past its limit, or fails, every
other ring runs too, inv_4 alone is flagged and the report names each recorded field of its row
that differs from the baseline. The other cells' moves over the moved inv_4 follow as
information, because a corner change moves them by whole percent. A move with no differing
field is reported as unexplained. When inv_4 holds, a cell whose arc delay grew past
``ring_budget`` times the baseline's (4, the ring's run budget) is flagged and its ring is not
run, and its row says "not run, cell already flagged". The other rings then run, and each cell
with a figure past its limit is flagged, with the figure, its move and the limit. A figure that failed or is missing, a figure that is not a
number and a cell that is missing each flag their cell with the reason. A missing or garbled
baseline or limits file, and limits measured with other deck templates or bench settings, stop
the command with exit status 2 before any run.

The report holds one line per flagged cell, each with the fields that its own row changed, a
note when the frozen enable gate differs from the committed nand2_1 netlist, the table of every
cell's largest move of each kind against the limits and the closing line ``flagged N cells:
NAMES``, with the names in the order of judro.toml. The command exits with 1 when it flags a
cell. The fresh rows are written to build/drift/, and ``--report`` writes the Markdown report.
reports/drift.md holds ``judro drift --corner tt_025C_1v80 --section ss`` at 0d1546b, the change
that the ss_as_tt fault plants, with the twins' moves over the moved inv_4 beside the hd cells'.

7.5 Planted faults and the loosened case
----------------------------------------

Each fault of the table is a patch in tests/faults/ whose first lines say that it is a
deliberate test bug. signoff applies it to a copy of the project and its build and runs ``judro
drift --corner tt_025C_1v80`` there on the cells of one library, whose closing line must equal
the fault's ``says``. A fault that flags a second cell is therefore no catch, and on a clean copy
the same command must flag none. The four faults of the hd cells are entries of
signoff/judro.toml with ``--library sky130_fd_sc_hd``, and hdll_swapped is an entry of
signoff/judro_hdll.toml with ``--library sky130_fd_sc_hdll``.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - says
   * - mux2i_length
     - L of X5 in the extracted mux2i_1 netlist (the nfet that A0 drives) from 0.15 to 0.3 um
     - flagged 1 cells: sky130_fd_sc_hd__mux2i_1
   * - ss_as_tt
     - every tt corner that the kit ships read as the ss section in judro/core/kit.py, so
       tt_025C_1v80 runs on the ss models (the section is no longer typed in judro.toml)
     - flagged 1 cells: sky130_fd_sc_hd__inv_4
   * - cap_x1000
     - every capacitor of the extracted xnor2_1 netlist times 1000
     - flagged 1 cells: sky130_fd_sc_hd__xnor2_1
   * - nand2_cap_x1000
     - every capacitor of the extracted nand2_1 netlist times 1000
     - flagged 1 cells: sky130_fd_sc_hd__nand2_1
   * - hdll_swapped
     - the extracted hd nand2_1 netlist in place of the hdll twin's, its subcircuit renamed
       sky130_fd_sc_hdll__nand2_1 with the same ports in the same order, a library mix-up
     - flagged 1 cells: sky130_fd_sc_hdll__nand2_1

The table gives what each fault moved, against the limit of the figure's kind, in signoff's fault
run at 80d58a2 and, for hdll_swapped, in ``judro drift --corner tt_025C_1v80 --library
sky130_fd_sc_hdll`` on a copy of 749102f with the patch applied. ``signoff run
signoff/judro_hdll.toml --only faults`` at 749102f passed the fault, and its clean copy flagged no
cell. The hd nand2_1 is faster than its twin, so every figure of the swapped twin falls over inv_4.

.. list-table::
   :header-rows: 1

   * - fault
     - flagged
     - largest moves
   * - mux2i_length
     - mux2i_1
     - ratio +27.38% (limit 1.52%), cell_fall_A0 +21.41% (3.71%), Cs +12.14% (5.14%)
   * - ss_as_tt
     - inv_4, with section tt -> ss and the model digest named
     - d_stage +21.57% (1.96%), cell_fall_A +25.93% (3.71%); beneath it nand4_1's ratio +3.30%
   * - cap_x1000
     - xnor2_1
     - no figure: its arc runs do not settle within their window after 5 doublings, and its
       ring's direct chain finds no falling edge after 6 doublings
   * - nand2_cap_x1000
     - nand2_1
     - ratio +17669% (1.52%), Cs +17008% (5.14%); its arc runs do not settle
   * - hdll_swapped
     - nand2_1 (hdll), with its netlist digest named
     - ratio -10.69% (1.63%), d_ring -10.29% (1.68%), cell_rise_A -9.13% (3.63%),
       rise_capacitance_A -7.30% (0.911%)

After cap_x1000 and nand2_cap_x1000 no arc delay is measured, so the ring budget does not apply
and the ring runs. A cell whose arc delay is measured past the budget keeps its ring unrun
(test_cell_slowed_145_times_keeps_its_ring_unrun).

``make test`` runs ``judro drift --sample`` with no change, which must flag no cell, and ``judro
drift --library sky130_fd_sc_hd --corner tt_025C_1v80 --option reltol=1e-3``, the loosened case
on the hd cells, which must flag no cell either. The arc figures of both libraries at
tt_025C_1v80 and of the hd cells at ss_n40C_1v60 come from the cache of ``judro liberty
--sample``, so drift of the sample runs rings alone. At ff_n40C_1v95, which no Liberty sample
holds, ``make drift-all`` runs its own arc points.

8. Limits
=========

The ring's d_stage must agree with the direct chain within 5% or 2 ps, whichever is larger, at
every corner where both are run. signoff holds this as ``stage_error``, the distance divided by
the bound, with a maximum of 1, for the six rings and the loaded ring, and signoff/judro_hdll.toml
for the six hdll twins at tt_025C_1v80. signoff/judro_hdll.toml also plays back the inv_4 twin at
the held-out points of the sample (``playback_hdll_inv_4_ring`` and ``playback_hdll_inv_4_fit``).
signoff/judro.toml runs the hd ring benches at tt_025C_1v80 and ss_n40C_1v60, and ``make rings``
holds every ring, the twins' included, at the three ring corners (reports/rings.md). Cs and Rsw must be positive. Cg from the pair must agree with Cg(direct) within 0.3 fF, the bound of the
specification, at the three corners (``pair_cg_error``) and at the 24 points of the sample
(``playback_pair_cg_error``).

At the held-out points of the sample, the worst error of the ring's d_stage and of the fit's
prediction against the direct chain must each lie within 5% or 2 ps, whichever is larger. signoff
holds them as ``playback_CELL_ring`` and ``playback_CELL_fit``, with a maximum of 1, for the CI
sample of rings: inv_4, the loaded inv_4 ring and nand4_1. Each ring's playback cost one core
for 3 to 12 minutes on two cores (fresh clone of 8fe7cb0), so CI plays back that sample to end
within 60 minutes. ``judro sweep`` holds every ring, nand2_1, o21ai_2, mux2i_1 and xnor2_1 too,
to the same bound at the held-out points of the full grid, outside CI. These are accuracy gates. A ring that misses
fails CI or the sweep, and it is left out of the fit tables of the tracking report and named
there with its measured error.

Each written library's median error against the kit's tables must be at most 10% (signoff
``reference``), and its delay and slew tables must agree with signoff's ngspice runs within 5% or
2 ps at a grid point and between points (``arcs``). These are accuracy gates as well. The
project's own bounds are 2% for the output transition at max_capacitance, 2% for one leakage
state and 5% for the internal energy of one arc at the middle of the grid, each against a second
run.

The arrival of each timed path in OpenSTA, timed under its sensitising vector, must agree with
ngspice within 10%, the specification's bound over whole timed paths, at every corner of
``[paths]``. signoff holds the worst over the corners as ``paths_DESIGN_error``, with
``paths_DESIGN_corners`` at least the one corner of the CI sample in CI and the six corners in
signoff/liberty_all.toml, and this is an accuracy gate. One IOPATH of
each SDF file must agree with the lookup of section 6.6 within 1% (``paths_DESIGN_sdf``).

9. Cache
========

Every chain result and every ring result is stored in build/cache/ under the SHA-256 of a key.
The key holds the deck with every ``.include`` and ``.lib`` replaced by the digest of what it
reads, followed recursively through the model section, the ``save`` list, the commands of the run,
the source of the measurement code and the version and file digest of libngspice. A change to an
included model file, an option or the measurement code therefore misses the cache.

An entry is written to a temporary file and renamed, so a killed worker leaves none half written.
An entry that is not UTF-8 JSON, is not an object or lacks a field that its run's kind needs (an
arc edge, a leakage state, a chain, a ring, a gate charge or a timed path, each with its own set)
is damaged. It is run again as if it were missing, and its name and reason go into
build/cache/damaged.log. The command's last line gives the count of damaged entries of its run and
names them. A damaged entry is never a result.

10. Checks of the figures
=========================

signoff runs Judro's own ring code, so each kind of reported figure is also checked outside it.
The table lists the checks, all run by ``make test``. Figures of the sweep that signoff does not
hold are checked the same way.

.. list-table::
   :header-rows: 1

   * - figure
     - check
     - bound
   * - d_direct rise and fall, T, t_nand2 and a middle stage, IDDA, IDDQ, Cs
     - the same deck run again in batch ngspice, timed and averaged by its ``meas`` commands
       (test_crosscheck.py, inv_4 at tt, 1.80 V, 25 C)
     - 0.2% for delays, 0.1% for T, 0.5% for IDDA and Cs, 2% for IDDQ
   * - d_ring, d_stage, Cs, Rsw
     - hand calculation from the measured period, stage delays and currents of the same point
       (test_figures_of_measured_inv_4_point_by_hand)
     - 0.01%
   * - every figure of a ring run
     - synthetic waveforms with known rising and falling stage delays in both orders
       (test_ring_measurement_on_synthetic_ring)
     - exact to 0.1 fs
   * - Cs of inv_4
     - hand sum of the extracted wiring and the BSIM4 capacitances at the operating point, at tt,
       1.80 V, 25 C (test_hand_sum_of_inv_4_ring, and section 5 of the ring report)
     - 0.75 to 1.05 of the ring's Cs
   * - Rsw from the added load
     - the bench on synthetic chains whose measured stage slows by 2 kohm times the added load
       (test_bench_reports_added_load_rsw), and the arithmetic against a hand calculation with unequal
       loads in both orders
     - 1e-6
   * - Cg(direct)
     - a linear capacitor in the same deck read back at 1.2 V and 1.8 V
       (test_capacitor_read_back), and the nfet at tt over three ramps and steps
       (test_nfet_gate_capacitance_at_tt)
     - 1%, and 0.02 fF between ramps
   * - Cg from the pair
     - Cg(direct) at the three corners (signoff ``pair_cg_error``) and at the 24 points of the
       sample (``playback_pair_cg_error``)
     - 0.3 fF
   * - fit prediction
     - the direct chain at the held-out points (signoff ``playback_CELL_fit``), and a table made
       from a cubic in each axis with a cross term, read back off the grid in both axes and in the
       last interval (test_fit_off_the_grid_in_both_axes)
     - 5% or 2 ps, and 1e-9 of the cubic
   * - delay over the reference
     - synthetic sweep with a known ratio of 1.7 (test_ratios_and_pair_over_the_grid)
     - 1e-6
   * - temperature slope and its standard error
     - hand calculation on four points (test_slope_and_error_by_hand), and the parabola of review
       case S3 (test_parabola_of_the_review_case)
     - 1e-12, and 0.001 of the review's figures
   * - inversion supply
     - hand interpolation of unequal slopes in both orders, 1.075 V
       (test_unequal_slopes_in_both_orders), and the cases of section 5.3
     - 1e-9 V
   * - supply of zero dd/dT
     - the root of a known cubic's derivative at three temperatures
       (test_zero_slope_supply_at_each_temperature)
     - 1 uV
   * - cell_rise, cell_fall and transitions
     - signoff's ``arcs`` check at a grid point and between points of every table, at every written
       corner
     - 5% or 2 ps
   * - max_capacitance
     - the output transition at that load and 1.5 ns input slew in a separate batch ngspice run,
       largest over the cell's arcs and states (test_libcheck.py, ``judro libcheck``)
     - 2% of default_max_transition
   * - leakage
     - the largest written state of one cell in a separate batch operating point
       (test_libcheck.py, ``judro libcheck``)
     - 2%
   * - internal energy
     - one arc at the middle of the grid, the supply current integrated by ``meas`` in a separate
       batch run less leakage and the load's CV^2 (test_libcheck.py, ``judro libcheck``)
     - 5%
   * - pin capacitance
     - signoff's charge over swing (``arcs``)
     - a factor of 1.35
   * - timed-path arrival
     - the same path in ngspice on the extracted cells under its sensitising vector
       (signoff ``paths_DESIGN_error``), and synthetic waveforms of known crossings
       (test_paths.py)
     - 10%, and exact
   * - SDF IOPATH
     - a bilinear lookup of the tables at the instance's slew and load, off the grid in both axes
       and in the last interval (test_sdf.py), and one IOPATH of every design and corner
       (``paths_DESIGN_sdf``)
     - 1%
   * - library delay of a ring stage (reports/liberty.md)
     - a hand solution of the slew fixed point and the lookup on a table made for it
       (test_libreport.py)
     - 1e-9
   * - signature arc figure at the reference point
     - a fresh run of the arc deck against the committed tt_025C_1v80 table of inv_4 at 85.6 ps and
       0.5 fF, both edges, where the rise is twice the fall
       (test_reference_point_delay_against_the_written_library)
     - 0.001%
   * - signature ratio, spread and limit
     - hand calculations on synthetic rows and matrices, extremes in both orders
       (test_ratio_by_hand, test_spread_by_hand_with_extremes_in_both_orders,
       test_ratio_limit_just_under_and_just_over_the_target)
     - 1e-12
   * - ramp span, edge figures and side-state choice
     - a ramp's 20% to 80% span against its closed form, synthetic edges of known delay, transition and charge,
       and unequal delays in both orders (test_arcs.py, test_liberty.py)
     - 1e-9
   * - signed median by output edge, extracted and schematic (reports/kit_error.md)
     - a hand calculation on synthetic rows (test_signed_edge_median_by_hand), a rising-only and a
       falling-only error in both orders (test_edge_split_follows_the_output_edge_in_both_orders),
       and two different runs that must each land in their own column
     - exact
   * - a shipped corner's supply and temperature
     - the name against the library's operating conditions and nominal values, a supply 1 mV off
       in either place (test_kit.py)
     - 1e-6 V and 1e-6 C

11. Rules for parts not built yet
=================================

The rules below come from the cases of the design review, section 2, and bind the parts that
are still listed in signoff/pending.

* Drift always runs the inv_4 ring, even when inv_4's arc or pin figures already move past their
  limits, because every other cell is compared as its ratio to inv_4. Only the rings of the other
  cells may be skipped.

12. Cell libraries
==================

The cells are taken from the kit's cell libraries, each given by one ``[[kit.library]]`` entry
of judro.toml. The folder of an entry lies under $PDK_ROOT, and every other path of the entry
lies inside that folder. The table lists the keys of an entry.

.. list-table::
   :header-rows: 1

   * - key
     - contents
     - required
   * - name
     - the library's name, which starts the full name of each of its cells
     - yes
   * - folder
     - the library's folder under $PDK_ROOT
     - yes
   * - gds
     - the GDS layout of the library
     - yes
   * - cdl
     - the CDL netlist, whose subcircuits are the library's cells
     - yes
   * - verilog
     - the Verilog models of the cells
     - yes
   * - liberty
     - the folder of the kit's NLDM corners, plain (.lib) or gzipped (.lib.gz)
     - yes
   * - header
     - the corner whose header units, thresholds and driver model every written library of the
       cell library takes
     - yes
   * - mag
     - the folder of the CELL.mag layouts that Magic extracts
     - no
   * - schematic
     - the kit's SPICE netlist of the cells, which gives the port order and the netlists of the
       schematic comparison
     - no
   * - lef
     - the LEF of the cells, whose SIZE gives a cell's area where the library has no mag folder
     - no

judro.toml holds the two entries below.

.. list-table::
   :header-rows: 1

   * - key
     - sky130_fd_sc_hd
     - sky130_fd_sc_hdll
   * - folder
     - sky130A/libs.ref/sky130_fd_sc_hd
     - sky130_fd_sc_hdll
   * - gds
     - gds/sky130_fd_sc_hd.gds
     - gds/sky130_fd_sc_hdll.gds
   * - cdl
     - cdl/sky130_fd_sc_hd.cdl
     - cdl/sky130_fd_sc_hdll.cdl
   * - verilog
     - verilog/sky130_fd_sc_hd.v
     - verilog/sky130_fd_sc_hdll.v
   * - liberty
     - lib, 16 plain corners
     - nldm, 3 gzipped corners (tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95)
   * - header
     - tt_025C_1v80
     - tt_025C_1v80
   * - mag
     - mag
     - none
   * - schematic
     - spice/sky130_fd_sc_hd.spice
     - none
   * - lef
     - lef/sky130_fd_sc_hd.lef
     - lef/sky130_fd_sc_hdll_merged.lef

A cell is named in full as LIBRARY__CELL (sky130_fd_sc_hd__inv_4), and the part of the name
before the first ``__`` names its library, so a library name must not hold ``__``. Every entry is
read and checked when judro.toml is loaded, and a failed check fails the load. The checks are:

* Every path of the entry must be found.
* A gzipped corner is read to its end, so a truncated file fails even where its header can be
  read.
* The header corner must be one that the liberty folder ships. Its header and each cell's function
  are read from the plain or gzipped file alike.
* Every cell named in full in ``[[cell]]``, ``[ring] enable_cell`` and ``[pair] cell`` must be a
  subcircuit of its library's CDL.

A library adds the corners that it ships to the corner list once a ``[[cell]]`` of it is listed.
sky130_fd_sc_hdll ships three corners that sky130_fd_sc_hd ships too, so the corner list is that
of sky130_fd_sc_hd. Each cell library is written at its own corners alone, those that the kit
ships it at and the unshipped points, so the hdll twins are never written at a corner such as
ss_n40C_1v60, for which the kit has no hdll table. The written library of a cell library at a
corner is judro_LIBRARY__CORNER.lib (judro_sky130_fd_sc_hd__tt_025C_1v80.lib). Before any run,
``judro liberty`` checks that the header it read names a library of the same cell library and
that the corner is one of that library's, so an hd header for an hdll library fails, and so does
an hdll cell asked for at an hd-only corner. ``[paths] library`` names the cell library whose
written libraries the designs are mapped onto (sky130_fd_sc_hd). ``[liberty.left_out]`` names
each cell in full with its corner (``"sky130_fd_sc_hd__nand4_1/tt_025C_1v80"``), or a library with
a corner (``"sky130_fd_sc_hd/ff_100C_1v95"``) to leave that corner out for that library alone.
``[liberty.sample]`` lists the CI sample's corners of each library.

Magic reads a cell's layout from the mag folder of its library, and from a copy of the library's
GDS where the entry names no mag folder (section 14). The port order of an extracted netlist comes
from the schematic netlist where the entry gives one, and from the CDL otherwise.

Each stage that characterises cells takes the libraries that its ``libraries`` key lists, and
``[liberty]``, ``[sweep]`` and ``[drift]`` list both. A short cell name on the command line names
the cell of the reference library, the library of ``[pair] cell``, and a twin is named in full.

tests/test_kit.py and tests/test_config.py hold these rules, among them a missing GDS, a CDL
without a named cell, garbled entries, a made-up library named nokit, the gzipped tt_025C_1v80
header of sky130_fd_sc_hdll and a truncated gzip file.

13. Package layout
==================

The judro package is laid out by stage of the data flow, one subpackage a stage. The table lists
the stages in the order in which they may import each other.

.. list-table::
   :header-rows: 1

   * - stage
     - modules
     - commands
   * - judro/core/
     - kit paths, model sections and cell libraries (kit.py), judro.toml (config.py), Magic
       extraction (extract.py), libngspice sessions (session.py), the result cache (cache.py),
       worker processes (runner.py), waveform measurement (waveform.py), the deck helpers of
       every bench, with pin names, points, number formats, the option line and the pulse and
       transient commands (deck.py), the bench base class (bench.py) and whole-file writes
       (files.py)
     - helpers that every stage shares, and ``judro extract``
   * - judro/ring/
     - ring and chain benches (rings.py), the pair's charge run (charge.py), the hand sum
       (handcheck.py), the sweep (sweep.py), the fit (fit.py), the inversion finder
       (inversion.py) and the ring and tracking reports (report.py)
     - ``judro rings``, ``bench``, ``sweep``, ``benchmark`` and ``playback``
   * - judro/liberty/
     - arc runs (arcs.py), the Liberty writer (writer.py), the lookup of a written library's
       tables (tables.py), second runs (libcheck.py), kit-error histograms (histograms.py), the
       Liberty report (libreport.py) and the generated sign-off corner files (corners.py)
     - ``judro liberty``, ``corners``, ``libcheck``, ``histograms`` and ``libreport``
   * - judro/timing/
     - Yosys and OpenSTA (sta.py), SDF (sdf.py), the mapped netlist with its logic, OpenSTA's
       path reports and the sensitisation rule (mapped.py), the SAT vector search (vectors.py)
       and timed paths in ngspice (paths.py)
     - ``judro paths``
   * - judro/drift/
     - signatures (signature.py), the repeatability study (repeatability.py) and drift
       (drift.py)
     - ``judro signature``, ``drift``, ``baseline`` and ``repeatability``

Each stage keeps its commands in its own commands.py. judro/cli.py holds the parser, one verb a
task, and calls them.

Imports run one way, core before ring, ring before liberty, and liberty before timing and drift.
A module imports only modules of its own stage or of a stage below it. timing and drift stand
side by side, and neither imports the other. No modules import each other in a circle, counting
imports inside functions. tests/test_layout.py reads every module of judro/ with Python's ``ast``
and fails on an upward or sideways import or a circle. Its other tests plant such imports in a
copy of the package and must see it fail.

The cache key of a bench (section 9) holds the text of the bench's own module (rings.py,
charge.py, arcs.py or paths.py) and of bench.py, deck.py, session.py and waveform.py of core.
Every bench takes its option line from deck.py, so a change to the option line misses the cache
of every bench.


14. hdll twins
==============

The six cells have twins of the same short names in sky130_fd_sc_hdll, which the kit ships as
one GDS and a CDL, with no Magic layouts. Each twin is extracted from a copy of the GDS, read with
``gds readonly true``, by the script and extraction style of section 1. A label that lies just off
its pin shape in the GDS reads as a plain label, not a port (A of sky130_fd_sc_hdll__nand2_1 lies
15 nm beside its li1 pin), so the script makes each port of the CDL that Magic did not find from
its label. A port missing from the layout stays missing, and the reorder to the CDL's port order
then fails. ``judro extract --check`` covers all twelve netlists.

The twins differ from their hd cells in the pull-up: every pfet is sky130_fd_pr__pfet_01v8_hvt of
L = 0.18 um against 0.15 um in hd, with the same widths, and the nfets are equal. reports/rings.md,
section 7, lists each twin's devices and the total parasitic capacitance on each port net beside
its hd cell's.

Each twin runs a ring built exactly as its hd cell's, with the same switching input and tied levels
in the configurations of judro.toml and the frozen hd nand2_1 as enable gate, and its direct chain.
Its d_stage must agree with the chain within 5% or 2 ps, whichever is larger (section 8). The
canonical inverter stays the hd inv_4. reports/rings.md, section 6, gives each twin's d_stage, Cs
and Rsw over those of its hd cell at the same point, and tests/test_twins.py divides the two rings'
d_stage of xnor2_1 at tt, 1.80 V, 25 C from the report and holds it to the report's ratio within
0.01%.

``judro sweep`` runs every twin over the grid of section 5 with the hd rings, so each twin's d_stage
stands over the hd inv_4 ring's in the tracking report like every other ring, and each twin is
held to the direct chain at the held-out points. reports/tracking.md, section 6, gives each twin's
d_stage over its hd cell's at the four corners of the grid inside the models' range and at its
centre, says where the twins are slower and whether the difference grows toward low supply or high
temperature, and sets each twin's temperature-inversion supply beside its hd cell's.
``judro sweep`` also draws every twin's ratio to its hd cell over the grid in build/reports/.

Every twin has a signature row beside its hd cell at the three ring corners, with each figure
taken over the hd inv_4's (section 7). CI measures the twins' drift at tt_025C_1v80 alone
(``[drift.sample]``), and the fault hdll_swapped must flag the hdll nand2_1 alone (section 7.5).

signoff/judro_hdll.toml judges the twins' library and ring benches, in a file of its own because
signoff gives a bench the project's netlist only for a cell of its ``[library]``, and a library
is judged at every corner of its file against the kit's tables of its own kit (sky130hdll). CI
writes the twins' library at tt_025C_1v80 and runs their rings there, and ``make rings`` runs all
three ring corners. The twins' libraries follow section 6 in every rule, with the header of the
kit's hdll tt_025C_1v80 library, and section 6.5 gives their corners and the cells written.


15. CI budget
=============

CI must end within 60 minutes on two cores. The aim is 30 minutes on the project's machine, so
that a machine twice as slow still ends within 60. The table gives the steps of the two-core run
of e99541c on a fresh clone with an empty HOME (taskset -c 0,1, nothing else running), 1436 s in
all, beside the two-core run of ae820e2, 3214 s in all, on a machine that ran the unit tests in
190 s where this one took 120 s. The unit-test step measures the machine's speed. signoff runs its
checks side by side, so their times overlap. .ci/run prints the time of every step at its end. The
whole-machine run of 5cd555b, eight cores with nothing else running, took 485 s; e99541c differs
from it in two documents only.

.. list-table::
   :header-rows: 1

   * - step
     - e99541c
     - ae820e2
   * - install
     - 27 s
     - 50 s
   * - unit tests (1688 tests at e99541c and 1651 at ae820e2, two workers)
     - 120 s
     - 190 s
   * - ``judro liberty --sample``: 12 cell runs
     - 179 s
     - 395 s
   * - ``judro drift --sample``: two corners
     - 181 s
     - 397 s
   * - drift of the hd cells with reltol loosened, tt
     - 73 s
     - 147 s
   * - signoff/judro.toml: the hd libraries, ring benches, playbacks, timed paths and four faults
     - 665 s
     - 1563 s
   * - signoff/judro_hdll.toml: the twins' library, ring benches, inv_4 playback, adder4 paths and
       the hdll_swapped fault
     - 186 s
     - 466 s

Four changes cut the run. The unit tests run over the cores that CI has, one file to a worker
(pytest-xdist), so that a module's fixtures are built once. ``judro liberty --sample`` runs no
cell that judro.toml leaves out of a sample corner's library, 12 of the 18 cell runs, because no
check of CI reads those cells. The ring benches, the pair and drift run at tt_025C_1v80 and
ss_n40C_1v60, and ff_n40C_1v95, which writes no library, runs in ``make rings`` and ``make
drift-all``. signoff/judro.toml names only the corners whose libraries or benches CI judges.
Drift of the sample takes every arc figure of the written cells from the cache of ``judro liberty
--sample`` and runs 82 arc transients of its own, those of the left-out cells. The timed paths at
ss_n40C_1v60 (parity8, adder4 and adder8) were added in the same run.

In signoff/judro.toml at e99541c, logic took 281 s, arcs 380 s and the spec rows 463 s side by
side, and the four faults 200 s after them. Each fault runs ``judro drift`` on a copy, and each
drift task starts a process of its own, so at ae820e2 a drift whose every run came from the cache
still took about 42 s of one core for the hd cells at one corner.

The release's rows add to this. The pass-gate rings in CI (three rings at tt_025C_1v80, about
20 s of one core each on the machine of 935c120) and the wire-loaded rings would add about two
minutes each on the machine of ae820e2, and a playback of one pass-gate ring about as much as
that of nand4_1.
