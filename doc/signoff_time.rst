Sign-off run time
=================

The time of ``signoff run signoff/aon33.toml`` was measured on the first slice of the library
(``aon33__inv_1``, ``aon33__buf_2``, ``aon33__tap_1``) with the run held to two cores.

Measured run
------------

Command: ``time taskset -c 0,1 signoff run signoff/aon33.toml`` at commit 313a1f5, on an eight-core machine with the run pinned to cores 0 and 1, views and Liberty built by
``make library`` beforehand. Verdict SIGNOFF OPEN (routed stands in ``signoff/pending``). The time of each
check is the one that ``signoff`` prints, which counts from the start of the run.

.. list-table::
   :header-rows: 1

   * - check
     - items
     - printed time, s
   * - rebuilt
     - 10
     - 1
   * - liberty
     - 53
     - 2
   * - original
     - 2
     - 3
   * - pex
     - 3
     - 3
   * - lvs
     - 6
     - 3
   * - lef
     - 9
     - 4
   * - drc
     - 3
     - 12
   * - spec (tap bench)
     - 1
     - 15
   * - abutment
     - 1
     - 16
   * - logic
     - 14
     - 17
   * - arcs
     - 54
     - 20
   * - whole run, wall clock
     -
     - 22.1
   * - whole run, CPU (user)
     -
     - 37.5

The checks run side by side, so the wall clock is less than the sum of their times. The whole of
``.ci/run`` on a clean clone at commit 3fa635b, pinned to cores 0 and 1, took 4 min 43 s, with the
characterisation of the three cells, the cross-check tests and the QA audit of aon33, hd and hdll in it.

Extrapolation to the plan
-------------------------

The plan holds sixteen cells. The measured run spends about 12 s of CPU for each cell, so the checks
measured here come to about 200 s of CPU, or about 100 s of wall clock on two cores, for sixteen cells.
Abutment is bounded by ``signoff`` at 500 junctions and grows by less. arcs simulates one grid point and
the bends of each table rather than whole tables, so it grows with the arcs of the sequential cells but
stays far below the characterisation (``doc/characterisation.rst``). routed did not run, because the wake
controller is not built yet. The whole run stays well under the 30 minutes at which the plan would be
revised.
