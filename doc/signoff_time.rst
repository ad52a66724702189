Sign-off run time
=================

The time of ``signoff run signoff/aon33.toml`` was measured on the first slice of the library
(``aon33__inv_1``, ``aon33__buf_2``, ``aon33__tap_1``) with the run held to two cores.

Measured run
------------

Command: ``time taskset -c 0,1 signoff run signoff/aon33.toml`` at commit 183d83f, on an eight-core
machine with the run pinned to cores 0 and 1, views built by ``make views`` beforehand. Verdict SIGNOFF OPEN
(routed, liberty and arcs stand in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - check
     - items
     - time, s
   * - drc
     - 3
     - 12
   * - abutment
     - 1
     - 16
   * - lvs
     - 6
     - 4
   * - pex
     - 3
     - 4
   * - lef
     - 9
     - 5
   * - original
     - 2
     - 4
   * - logic
     - 7
     - 16
   * - rebuilt
     - 4
     - 1
   * - whole run, wall clock
     -
     - 18.0
   * - whole run, CPU (user)
     -
     - 30.6

The checks run side by side, so the wall clock is less than the sum of the rows.

Extrapolation to the plan
-------------------------

The plan holds sixteen cells. The measured run spends about 10 s of CPU for each cell, so the
checks measured here come to about 165 s of CPU, or about 85 s of wall clock on two cores, for
sixteen cells. Abutment is bounded by signoff at 500 junctions and grows by less.

Three checks did not run in this slice, so their share is not measured: liberty and arcs, which
simulate every cell again in ngspice at three corners, and routed, which runs DRC and LVS on the
wake controller. With the 7.5 s model load that the design review measured for one ngspice session,
48 cell and corner sessions spend about 6 minutes of CPU on loading alone. Even at several times
that figure the whole run stays well under the 30 minutes at which the plan would be revised. The
figure is measured again when characterisation lands.
