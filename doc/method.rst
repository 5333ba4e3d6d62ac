=====================
Judro ring bench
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
     - ring built
   * - inv_4
     - A
     -
     -
     - yes (canonical reference)
   * - nand2_1
     - B
     - A
     -
     - yes
   * - nand4_1
     - top of the nfet stack, read from the netlist (A)
     - B C D
     -
     - no
   * - o21ai_2
     - A1
     - B1
     - A2
     - no
   * - mux2i_1
     - A0
     -
     - S A1
     - no
   * - xnor2_1
     - A
     -
     - B
     - no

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
   * - ring
     - 50 ps + 7 T_est, T_est = 2 N d_direct x 1.15
     - d_direct / 5
     - stop time doubled, at most twice
   * - IDDQ
     - operating point, enable low
     -
     -

The ring's stop time holds two start-up periods, four measured periods and one period of slack,
because the first measured edge can come up to a period after the start-up ends. A run that still
finds too few edges fails with the cell, the point, the reason and its ngspice log. No failed run
gets a value.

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
own.

4. Limits
=========

The ring's d_stage must agree with the direct chain within 5% or 2 ps, whichever is larger, at
every corner where both are run. signoff holds this as ``stage_error``, the distance divided by
the bound, with a maximum of 1. Cs and Rsw must be positive.

5. Cache
========

Every chain result and every ring result is stored in build/cache/ under the SHA-256 of a key.
The key holds the deck with every ``.include`` and ``.lib`` replaced by the digest of what it
reads, followed recursively through the model section, the ``save`` list, the commands of the run,
the source of the measurement code and the version and file digest of libngspice. A change to an
included model file, an option or the measurement code therefore misses the cache.

6. Checks of the figures
========================

signoff runs Judro's own ring code, so each kind of reported figure is also checked outside it.
The table lists the checks, all run by ``make test``.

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

7. Rules for parts not built yet
================================

The rules below come from the cases of doc/design_review.rst, section 2, and bind the parts that
are still listed in signoff/pending.

* Drift builds the enable gate of every ring from the nand2_1 netlist stored with the baseline.
  The fresh nand2_1 netlist serves only nand2_1's own ring stages and its cell deck, so a fault in
  nand2_1 flags nand2_1 alone.
* Drift always runs the inv_4 ring, even when inv_4's arc or pin figures already move past their
  limits, because every other cell is compared as its ratio to inv_4. Only the rings of the other
  cells may be skipped.
* The inversion finder reports a run of zero slopes at either end of the supply range as an
  inversion possible from that supply, unresolved, and never as no inversion.
