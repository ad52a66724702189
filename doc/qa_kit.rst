perimetercheck
==============

perimetercheck is the project's QA kit, a Rust library and command that audits a standard-cell library for the properties that decide yield and placement: grid and track alignment, well and implant continuity across abutment, LEF against GDS, redundant contacts and edges drawn below the intended rule value. It audits aon33, ``sky130_fd_sc_hd`` and ``sky130_fd_sc_hdll``. aon33 is drawn to pass it with no findings, and the findings on the kit libraries are reported.

perimetercheck is not built yet. It belongs to release 1 (``pin_access`` to release 3), and its checks, agreement tests and planted faults stand in ``signoff/pending`` until they are built.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Library
     - Target
   * - Findings of every check
     - aon33
     - none
   * - Findings of every check
     - hd, hdll
     - reported
   * - Verdict of each rule and cell against the KLayout deck, or Magic for thick-oxide rules
     - aon33, a fixed sample of hd and hdll, planted cases
     - equal
   * - Planted faults
     - copies of aon33
     - each reported by its check
   * - LEF statements stripped before parsing
     - every library
     - each reported

Inputs
------

Each library is described in ``tech/libraries/NAME.toml``, which names the GDS, the LEF files, the template (row height, site, track pitches and offsets, pin layers, well and implant layers) and the rules table. The description also says whether the library is drawn at relaxed values (aon33) or at the kit minimum (hd and hdll), which sets the limit of ``minimum_edges``.

GDS is read with gds21 and LEF with lef21. lef21 rejects ``PROPERTYDEFINITIONS``, macro ``PROPERTY`` lines and technology statements, so perimetercheck strips exactly those statements from a copy of the text before parsing and reports each one. A line that is neither parsed nor stripped fails the run, and so does any input that a check cannot read, with a message that names the file and line.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Finding
   * - ``grid``
     - A vertex off the 5 nm grid, a width that is not a whole number of sites, a height other than the row, or a pin whose centre line is not on a track of its layer's direction, in LEF and GDS alike.
   * - ``abutment``
     - A jog or notch in the merged nwell, hvi, hvntm, nsdm or psdm shorter than that layer's relaxed spacing, or a merged width below its relaxed width, at the junction of any left-right pair in both orientations and at the shared edge of mirrored rows.
   * - ``lef``
     - SIZE unequal to the boundary, a LEF pin rectangle not wholly inside GDS metal of its layer that carries a label of its name, or GDS metal that no pin or OBS covers.
   * - ``contacts``
     - A connection made by a single cut where the overlap of the two conductors, less their enclosures, has room for a second cut at the relaxed spacing.
   * - ``minimum_edges``
     - On a library drawn at relaxed values, each pair of edges below the relaxed value of its rule. On a library drawn at the kit minimum, each pair at exactly the kit minimum of a rule whose relaxed value is larger, reported as a count. On every library, each pair below the kit minimum.
   * - ``pin_access`` (release 3)
     - A pin on which no access via lands at a crossing of tracks with its enclosure, via1 at a met1 and met2 crossing for met1 pins, and mcon on a met1 track for li1 pins.

Exact sizes (contact and via cuts) and device dimensions (gate length 0.5) have a relaxed value equal to the minimum, so ``minimum_edges`` leaves them out. A pair between the kit minimum and the relaxed value passes the kit's decks and every other check, so on aon33 only ``minimum_edges`` can catch it.

Abutment is checked from edge profiles. Each cell's left, right, top and bottom profiles are computed once for each layer, equal profiles are grouped, and every pair of groups is merged and measured in every orientation, so the time grows with the number of distinct profiles rather than with the number of cell pairs.

Geometry uses ``i_overlay`` for booleans and ``rstar`` for neighbour queries. The report is JSON with one finding a row (library, cell, check, layer, location, measured value and limit), a KLayout report database (``.lyrdb``) that shows each finding on the layout, and a short text summary.

Agreement and planted cases
---------------------------

The agreement tests hold perimetercheck to the decks. Where it and the KLayout deck ``sky130A_mr.drc`` hold the same value (widths and spacings of li1, met1, met2 and poly, cut sizes and spacings, nwell width, hvi width and spacing, and off-grid vertices), both run on the same layouts and must give the same verdict for each rule and cell. The thick-oxide rules are held to Magic's DRC in the same way, because the two decks disagree on some of them.

.. list-table::
   :header-rows: 1

   * - Planted case
     - Damage
     - Caught by
   * - lost cut
     - one of two cuts removed in ``aon33__inv_1``
     - ``contacts``
   * - nwell step
     - the nwell edge of ``aon33__buf_2`` moved by one grid step at one side
     - ``abutment``
   * - pin off track
     - one LEF pin of ``aon33__inv_1`` moved off its track by 0.1 um
     - ``grid``
   * - edge below relaxed
     - a li1 spacing of 0.200 in an aon33 cell (li.3, minimum 0.17, relaxed 0.205)
     - ``minimum_edges``
   * - edge at relaxed
     - the same spacing at 0.205, which must give no finding
     - none
   * - unreachable pin (release 3)
     - a pin shortened so that no access via lands on it
     - ``pin_access``

The first three and the last are ``[[fault]]`` entries in ``signoff/aon33.toml``, and the two edge cases are layouts in ``tests/cases/``.
