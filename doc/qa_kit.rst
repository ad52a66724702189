perimetercheck
==============

perimetercheck is the project's QA kit, a Rust library and command in ``crates/perimetercheck`` that audits a standard-cell library for the properties that decide yield and placement: grid and track alignment, LEF against GDS, well and implant continuity and the relaxed widths and spacings of every rule layer across abutment, redundant contacts and edges drawn below the intended rule value. It audits aon33, ``sky130_fd_sc_hd`` and ``sky130_fd_sc_hdll``. aon33 is drawn to pass it with no findings, and the findings on the kit libraries are reported.

The checks ``grid``, ``lef``, ``abutment``, ``contacts`` and ``minimum_edges`` are built. ``pin_access`` belongs to release 3 and stands in ``signoff/pending`` until it is built.

Usage
-----

.. code-block:: text

   perimetercheck audit DESCRIPTION [--out DIRECTORY] [--checks grid,lef,abutment,contacts,minimum_edges] [--report-only]

``make audit`` (and ``make``) runs it on the three libraries into ``build/qa``. The command runs every check unless ``--checks`` names some. It writes ``LIBRARY.json`` with one finding a row (library, cell, check, layer, location in um, measured value, limit, rule of ``tech/rules.toml``, kit minimum, the number of pairs that a summarised row stands for, and message), ``LIBRARY.lyrdb``, a KLayout report database that shows each finding as a box in its cell, and ``LIBRARY.txt``, the summary that it also prints.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - no finding, or any number of findings with ``--report-only``
   * - 1
     - findings
   * - 2
     - an input that cannot be read, or a bad command line

The aon33 audit runs without ``--report-only`` and so fails ``make`` on any finding. The kit libraries run with it.

Library descriptions
--------------------

Each library is described in ``tech/libraries/NAME.toml``: how its abutment context is judged, the GDS and LEF files (``$PDK_ROOT`` and ``*`` allowed, each pattern must match a file), the rules table, the manufacturing grid, the GDS purpose of the cell boundary, the sites, the layers, and the abutment layers with the names of their width and spacing rules. The kit libraries are read where they lie under ``PDK_ROOT``.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``context``
     - ``located`` (aon33) or ``summarised`` (hd and hdll): how ``abutment`` judges the layers that are not bands, below
   * - ``site``
     - name, width and height. The first site is the row, and the SITE of each macro must be one of them.
   * - ``layer``
     - LEF layer name with its GDS drawing, pin and label purposes. ``metal`` marks the layers whose GDS shapes must lie under a pin or OBS. ``tracks_x`` (vertical tracks by their x) and ``tracks_y`` make a layer a pin layer.
   * - ``abutment``
     - layer, GDS purposes, and the width and spacing rules of ``tech/rules.toml`` whose relaxed values are the limits. A cut layer names its exact-size rule as its width. ``bands = true`` marks a layer drawn in bands that merge across abutment (nwell, hvi, hvntm, nsdm, psdm and npc), which every library measures in located pairs.

aon33's signal pins are vertical met1 bars on met2 tracks, so its met1 ``tracks_x`` are the met2 tracks (0.24 um from the edge, 0.48 um pitch). hd and hdll take the tracks of the sky130hd platform of OpenROAD-flow-scripts (li1 0.23/0.46 by 0.17/0.34, met1 0.17/0.34). hdll has no technology LEF of its own and shares the ``unithd`` site, so it uses the same tracks. nwell spacing is nwell.8 (2.4 um relaxed, Magic's thick-oxide rule) for aon33 and nwell.2a (1.525 um) for the kit libraries.

Every layer that a single-layer width or spacing row of the rules table names is an abutment layer: nwell, hvi, hvntm, nsdm, psdm and npc as bands, and diff with tap (difftap.1 and difftap.3, diff and tap merged as the KLayout deck's ``difftap``), poly, licon1, li1, mcon, met1, via and met2. aon33 adds its thick-oxide diffusion alone (difftap.14 and difftap.15a, 0.35 and 0.36 um relaxed). Metals include their pin purpose.

Reading
-------

GDS is read with gds21. Every structure that has a LEF macro of the same name is flattened through its references and arrays (mirror and quarter turns, magnification 1), with paths turned into rectangles, and every polygon is taken as filled whatever the order of its points. The database unit must be 1 nm. The flattened area and first moments of every purpose of ``sky130_fd_sc_hd__macro_sparecell``, which places its parts mirrored, equal those of KLayout's own flattening (``hierarchy_is_flattened_as_klayout_flattens_it``).

LEF is read with lef21, which rejects ``PROPERTYDEFINITIONS``, PROPERTY inside a macro and the statements of a technology LEF (LAYER, VIA, VIARULE, NONDEFAULTRULE, SPACING, MANUFACTURINGGRID, USEMINSPACING, CLEARANCEMEASURE, MAXVIASTACK and extensions). perimetercheck blanks exactly those statements, line by line, in a copy under ``OUT/lef``, lists each one in the report with its file and line, and fails on any statement that lef21 cannot parse, or any character that cannot start a LEF word, with the file and line of the original. hdll's merged LEF loses one PROPERTYDEFINITIONS block and three PROPERTY lines a macro. hd and aon33 lose nothing.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Finding
   * - ``grid``
     - A GDS or LEF vertex off the grid. A LEF SIZE or GDS boundary whose width is not a whole number of sites or whose height is not the height of its site. A signal pin none of whose rectangles has its centre line on a track of its own direction (the long side, either for a square), in LEF and in the GDS pin shapes that carry its label. A supply pin not centred on the bottom or top edge of the row, except on a layer that the description marks ``virtual_supply``, where a supply pin is a switched supply such as a header's VVPWR and each of its rectangles must have its centre line on a track of its direction and must not be centred on a row edge.
   * - ``lef``
     - ORIGIN other than (0, 0), no SIZE, no boundary or a boundary unequal to SIZE, a macro without a GDS structure. A LEF pin rectangle not wholly inside the GDS shapes of its layer that carry a label of its name. GDS metal that no LEF pin or OBS of its layer covers.
   * - ``abutment``
     - A jog shorter than the relaxed spacing, or a width or spacing below the relaxed value, on any abutment layer of abutting cells, that no cell shows alone. In a summarised library the layers that are not bands give one row for each cell edge, layer and rule instead.
   * - ``contacts``
     - A connection through licon1, mcon or via made by one cut, where the two conductors, less their relaxed enclosures, hold a second cut at the relaxed spacing. A cut that is not of its exact size, or that has no conductor under or over it.
   * - ``minimum_edges``
     - In a located library, each pair of edges below the relaxed value of a rule whose relaxed value is above its kit minimum, in each cell alone. In a summarised library, one row for each cell, rule and class (at the kit minimum, or below it) with the number of pairs. Band widths and spacings at or below their minimums that only abutting cells make.

Abutment
--------

Each cell gives, for each abutment layer, a profile of its left and of its right edge, a profile of every site column along its top and bottom edges, as drawn and flipped, and, when it is narrower than twice the layer's halo, its whole geometry. The halo is the larger of the two limits plus one grid step. Equal profiles are grouped, and the groups are measured pair by pair:

* left-right: every left-facing profile against every right-facing one, which covers each pair of cells in both orders and every flip;
* narrow cells: every narrow cell between every pair of side profiles, as drawn and flipped;
* mirrored rows: every top column against every top column mirrored across the shared edge, and the same for bottom columns, which covers every offset of whole sites and every flip.

A measurement is a jog (an edge between a convex and a concave corner), or a pair of facing edges across the inside (width) or the outside (spacing), corner to corner where their projections do not overlap. Edges on the side of a clipping window take no part. A measurement of the merged geometry is a finding only if no part alone, and for narrow cells no pair, shows the same kind and value on pieces of the same edges, because merging shortens edges without changing what a cell draws by itself. Each pair is measured only where both cells reach: within the row height for left-right pairs and narrow cells, and within the x extent that both cells share for mirrored rows, whose findings count only in the central site of the column. Geometry past the end of a cell, such as a well overhang, is left to the neighbours of its own row, which cover it, so it gives no finding. Across the shared edge each profile reaches one halo into its cell, so a neighbour's shape that crosses the edge by more than that, as the 0.24 um half of a met1 rail does, is measured only against what lies within the halo. In aon33 every rail is the template's, so a neighbour's rail never reaches past the cell's own.

The JSON row names the first cell of the pair and the location in its coordinates, and the message names both cells, the edges and the number of other pairs with the same profiles. Cells whose height is not the row's or whose width is not a whole number of sites are left out of ``abutment`` and named in a note of the summary (seven double-height cells of hd and four of hdll). So are macros without SIZE, which ``lef`` reports as findings. When ``lef`` is not among the checks run, the summary names every LEF macro that has no GDS structure, since no other check looks at it.

Located and summarised context
------------------------------

A located library (aon33) puts every shape of every abutment layer into the profiles above, and keeps every finding with its place. Over every offset of whole sites the kit libraries would give millions of such findings: hd has poly ends 0.105 um from VGND in most of its cells, so two ends meet 0.21 um apart across the shared rail, below poly.2 relaxed (0.255 um), at every column where both have one (design review finding 25). A summarised library (hd and hdll) therefore measures its bands as a located library does, and splits each other layer at each cell edge:

* the shapes that reach the edge, such as rails and the contacts on them, form the profiles. Those of one cell, mirrored across the shared edge, lose every line across the edge on which the partner's own edge shapes touch it, because the partner's shapes shadow them there. What is left is judged by how far it reaches towards the partner, less the partner's least clearance, and by how near along the edge it comes to the partner's edge shapes.
* the other shapes give the cell its least clearance to the edge. Two cell edges that can meet (any side with any side, a top with a top and a bottom with a bottom in the mirrored row) are judged from the sum of their clearances, which is the least spacing that they can make.

``studies/qa/clearance_crosscheck.py`` measures the least clearance of hd poly to VGND and VPWR again with KLayout, from the merged poly of each cell that the LEF makes one row high, and compares the rows that follow with the summarised poly rows of an audit, cell by cell. In the run of ``qa_clearance_crosscheck`` (``tests/scripts.sh``) all 430 cells agree: 417 bottom and 418 top rows, every one at 0.105 um. The review's KLayout count of 424 and 418 cells takes the cell box from the GDS boundary, which gives seven double-height cells a row-high box and ``sky130_fd_sc_hd__probec_p_8`` none. The script fails on a garbled audit, an audit without poly rows, an unreadable row or any cell edge that differs.

Each cell edge below the relaxed spacing on a layer gives one row, with the worst value, its partner, and the number of partner edges (sums) or of arrangements of partner edge shapes (reach) below the limit. The row's box is the nearest shape, or the edge where only edge shapes take part. The sum is a bound: it counts a pair whose nearest shapes do not face each other along the edge as meeting. The reach of a partner's edge shapes is measured from the nearest shape anywhere along the cell's edge, not only in the column where they meet, and the cell's own edge shapes count against them only where they touch the edge. A value of 0 um in a row means that a partner's unshadowed edge shapes meet the cell's own along the edge or reach a shape of the cell, and the step that the merged shape makes there is not measured in a summarised library. A narrow cell is not measured between two neighbours on these layers, because one site (0.46 um in hd and hdll) is wider than every spacing of a layer that is not a band.

The rules that join two layers (poly.4, poly.5, poly.6, licon.5b, licon.9, licon.11, licon.14, licon.4, difftap.9, difftap.11, difftap.15b, difftap.20 and hvi.5) are not measured across abutment in any library. ``poly_to_diffusion_across_abutment`` holds a case of it as a listed miss, and ``signoff/pending`` holds the item (``plan:qa:abutment_two_layer``). ``signoff`` drc judges each cell alone, so the routed block is the first run that sees these rules between neighbours.

The per-cell profiles are built by a worker a cell, the pairs of each layer by a worker a layer and group, and the three checks run side by side, on as many threads as the cores that the process may use. Results come out in a fixed order, so the report does not depend on the number of cores.

Contacts
--------

``contacts`` groups the cuts of each cell by the two conductors that they join and looks beside every connection made by one cut for room for a second. A cut must be a square of its exact size (licon.1, ct.1 and via.1a), and it belongs to the conductors that hold its centre.

.. list-table::
   :header-rows: 1

   * - Cut
     - Under it, tried in this order
     - Over it
     - Kept clear of
   * - licon1
     - diffusion less poly (licon.5a all round, licon.5c in one direction), tap (licon.7 in one direction), poly (licon.8, licon.8a) inside npc (licon.15 all round)
     - li1 (li.5 in one direction)
     - the gates (licon.11) from a diffusion cut, diffusion and tap (licon.14) and p-type diffusion and tap (licon.9) from a poly cut
   * - mcon
     - li1
     - met1 (m1.4, m1.5 in one direction)
     -
   * - via
     - met1 (via.4a, via.5a in one direction)
     - met2 (m2.4, m2.5 in one direction)
     -

Every value is the relaxed one, so the second cut is one that aon33 would draw. The places where a cut's centre can lie are the two conductors, each shrunk by its enclosures all round and by the larger one in either direction, and for a poly cut the npc shrunk by licon.15 on every side. From these are taken a square about every other cut of the layer one relaxed spacing wide and about every shape that the cut must keep clear of. The shrunk sides are drawn half a nanometre inside the limit, so that a conductor that holds the second cut exactly leaves a place of finite width. A connection is a finding when such a place holds a centre that puts the cut's corners on the grid.

The second cut is held to the enclosures and clearances in the table and to the relaxed spacing to every other cut of its layer (licon.2, ct.2, via.2). It must lie in the same two conductor shapes as the first. The npc enclosure decides cells such as ``sky130_fd_sc_hd__dlygate4sd3_1``, whose poly contact lies in an npc band 0.37 um tall with room for a second cut on its poly and li1 only above the band. The search does not keep licon.4 (a diffusion or tap cut to npc), licon.5b (a tap cut to the butting diffusion of the other type), or any rule between the cut and a layer outside the table, such as an implant. A rule it leaves out can only add a finding. Every clearance is taken as a square about the shape, which can only take a finding away, so a second cut that would fit only on a diagonal of the first is not sought (``second_cut_that_fits_only_on_a_diagonal``, a listed miss).

Minimum edges
-------------

``minimum_edges`` measures each rule of ``tech/rules.toml`` whose relaxed value is above its kit minimum (widths, spacings, enclosures and extensions; exact sizes and the gate length are left out). A row of the table may say which part of its layers the rule judges, because many rules apply only to thick-oxide devices, to one type of diffusion, or to some contacts.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``on``
     - an expression for each layer of the rule, read from left to right: ``&`` keeps the common part, ``-`` takes away, ``|`` joins, and ``over`` keeps the shapes of the left side that share area with the right. ``difftap`` is diffusion and tap together. ``diff over hvi`` is thick-oxide diffusion, ``diff - nwell`` n-type diffusion, and ``licon1 over poly`` the poly contacts.
   * - ``edges_on``
     - only pairs whose edges lie on the outline of this layer, as the diffusion edges of a gate give its width (difftap.2)
   * - ``butting``
     - edges that butt this layer are left out (the implant enclosures at a butted tap)
   * - ``sides``
     - ``opposite``: both sides in one direction or the other, as Magic's directional surround. ``adjacent``: never two edges of the outer shape that meet at a corner both nearer than the limit, as the KLayout deck judges li.5, m1.5, via.5a and m2.5.

The rows that cite Magic's thick-oxide types judge only shapes over hvi, so they measure nothing in hd and hdll. A width or spacing is measured as ``abutment`` measures it, on the merged layer, with a corner-to-corner pair left out when the line between the corners crosses the layer (for a spacing) or leaves it (for a width), judged at its middle. A spacing between two layers is measured between shapes that neither overlap nor touch, so a contact that touches a gate is not measured against it (``diffusion_contact_touching_a_gate``, a listed miss). An enclosure is measured from each edge of the inner shape outwards to the edge of the outer one, and 0 where the inner edge lies on or outside the outer shape. An extension is measured the same way, but only where the outer layer lies just past the inner edge.

The bands (nwell, hvi, hvntm, nsdm, psdm and npc) are also measured across abutment, by the pairs and narrow cells of ``abutment`` with the minimum plus 1 nm as the limit and no jog, so that a band width or spacing at or below the minimum that only two cells make is counted. A band value between the minimum and the relaxed value across abutment is a finding of ``abutment`` already.

``studies/qa/minimum_crosscheck.py`` counts the li.3 and poly.2 pairs of every hd cell again with KLayout's own space check (whole edges, euclidean, shielded), at the kit minimum and below it, and compares the counts with the summarised rows of an audit, cell by cell. KLayout gives a corner-to-corner space twice, once for each pair of edges that meet at the corners, so the script counts such pairs by their two nearest corners, as perimetercheck does. In the run of ``qa_minimum_crosscheck`` (``tests/scripts.sh``) every one of the 437 cells agrees: 15,950 li.3 pairs and 1,976 poly.2 pairs at the minimum and none below. ``qa_minimum_crosscheck_planted`` draws li1 and poly pairs a nanometre either side of each minimum, corner to corner as well as facing, and the script fails on a count above or below KLayout's, a garbled or missing audit, and an audit without such rows.

aon33 is measured to the relaxed values, and each pair below is a finding that names its class: below the kit minimum, at it, or between it and the relaxed value. hd and hdll are measured to the kit minimums, and give a row for each cell, rule and class, with the number of pairs and the least value. The pairs that only abutting cells make have rows of their own, whose message starts with ``merged``. The summary's note gives the pairs of each class.

Planted cases and faults
------------------------

The planted layouts are drawn from the generators in the test that uses them (``crates/perimetercheck/tests/planted.rs``) and never committed as GDS. The text inputs are in ``tests/cases/perimetercheck``.

.. list-table::
   :header-rows: 1

   * - Case
     - Damage
     - Expected
   * - ``aon33_cells_have_no_finding``
     - none
     - no finding of any check
   * - ``tap_junction_with_implant_islands_is_legal``
     - ``aon33__tap_1`` beside ``aon33__inv_1``, with its four implant regions and its hvntm strip along VGND
     - no finding; over the p-tap the neighbours' hvntm leaves a notch 1.39 um wide and 1.01 um deep above the tap's own strip, both above 0.84
   * - ``notch_just_under_relaxed_spacing_is_found``, ``notch_at_relaxed_spacing_passes``
     - psdm held back 0.455 and 0.460 um from the left edge under a psdm band
     - psdm spacing 0.455 (psdm.1, 0.46); none at 0.460
   * - ``jog_just_under_relaxed_spacing_is_found``, ``jog_at_relaxed_spacing_passes``
     - psdm starting 0.455 and 0.460 um above the neighbour's
     - psdm jog 0.455; none at 0.460
   * - ``neck_just_under_relaxed_width_is_found``, ``neck_at_relaxed_width_passes``
     - nsdm overlapping the neighbour's by 0.455 and 0.460 um at the shared edge only
     - nsdm width 0.455 (nsdm.2, 0.46); none at 0.460
   * - ``islands_across_the_shared_edge_of_mirrored_rows``
     - a 0.5 um nsdm island at the top left corner
     - spacing 0.44 to the flipped cell over the mirrored row; none at the 0.46 to the cell two sites along
   * - ``cell_ends_over_the_mirrored_row_give_no_finding``
     - nwell overhangs of 0.19 um, with a one-site cell over the end of a four-site cell in the mirrored row
     - no finding; the pair alone shows a 0.94 um nwell width between the two ends, which neighbours in both rows cover
   * - ``hvntm_gap_over_a_narrow_cell_is_found``
     - a two-site cell without hvntm
     - hvntm spacing 0.43 (hvntm.2, 0.84) across it
   * - ``pin_moved_by_a_tenth_of_a_micron_is_off_track``
     - LEF pin A of ``aon33__inv_1`` moved 0.1 um
     - ``grid`` and ``lef``
   * - ``pin_moved_by_a_whole_pitch_stays_on_track_and_leaves_its_metal``
     - the same pin moved 0.48 um, onto the Y bar
     - ``lef`` only
   * - ``virtual_supply_strap_off_its_track_is_found``, ``virtual_supply_strap_a_whole_pitch_along_stays_on_track``
     - the first VVPWR strap of ``aon33__header_single`` moved 5 nm and 0.48 um in its LEF
     - ``grid`` for the 5 nm move; none for the whole pitch
   * - ``virtual_supply_strap_on_a_rail_is_found``
     - the same strap centred on the top edge of the row
     - ``grid``
   * - ``off_grid_vertex_is_found_in_gds_and_lef``
     - an li1 rectangle ending 2 nm off the grid
     - ``grid`` in GDS and LEF
   * - ``lef_size_one_grid_step_off``, ``lef_size_one_row_too_tall``
     - SIZE 1.925 and a height of 4.075
     - ``grid`` and ``lef``
   * - ``macro_without_layout_is_a_finding``, ``macro_without_layout_is_named_when_lef_does_not_run``
     - a LEF macro with no GDS structure
     - ``lef``, and a note that names the macro when ``lef`` does not run
   * - ``pin_without_labelled_metal_is_a_finding_of_lef``
     - LEF pin A of ``aon33__inv_1`` renamed B, so that no GDS met1 carries its label
     - ``lef`` only
   * - ``nwell_gap_between_the_width_and_spacing_values_is_found``
     - nwell of ``aon33__buf_2`` held back 1.765 um from its left edge, so that a neighbour's 0.265 um overhang leaves a 1.5 um gap, between nwell.1 (1.01) and nwell.8 (2.4)
     - nwell spacing 1.5 in every side pair, which a halo from the smaller limit would not reach
   * - ``lef_value_that_is_not_a_whole_nanometre_is_found``
     - a pin rectangle edge at 0.5755 um
     - ``grid``
   * - ``macro_without_size_is_named_by_abutment``
     - SIZE removed from ``aon33__inv_1``
     - a note of ``abutment`` that names the cell, and ``lef``
   * - ``taps_before_the_repair_are_found_side_by_side_and_in_mirrored_rows``
     - ``aon33__tap_1`` with its n-tap where it was before the repair, 0.15 um inside each side and under the top edge
     - diff spacing 0.300 (difftap.3, 0.325) beside a tap cell and in the mirrored row, and nothing else
   * - ``repaired_tap_is_clean_beside_and_above_itself``
     - none
     - no finding
   * - ``li1_pair_one_step_below_the_relaxed_spacing_is_found_in_both_orders``, ``li1_pair_at_the_relaxed_spacing_passes_in_both_orders``
     - li1 touching the right edge of one cell facing li1 0.200 and 0.205 um from the left edge of the other, with the two cells in either order
     - li1 spacing 0.200 (li.3, 0.205) in the coordinates of each cell; none at 0.205
   * - ``unshadowed_edge_shapes_are_judged_in_a_summarised_library``
     - the same pairs in a summarised library
     - one row for the cell whose li1 clears its edge, 0.200 from the other's edge shape; none at 0.205; none for the edge shape against itself, which shadows it
   * - ``poly_ends_across_a_shared_rail_give_one_summarised_row``
     - poly ends 0.105 um above VGND in every site of a four-site cell
     - located, a finding for each pair of column profiles; summarised, one row of 0.21 (poly.2, 0.255) with one partner edge
   * - ``summed_clearance_one_step_below_the_relaxed_spacing_is_a_row_and_at_it_is_not``
     - the poly ends 0.125 and 0.130 um above VGND
     - a row of 0.25; none at 0.26
   * - ``worst_partner_is_the_least_clearance_in_either_order``
     - two cells with poly ends 0.105 and 0.110 um above VGND, in either order
     - each row names the cell at 0.105 as the worst partner
   * - ``edge_shapes_that_meet_along_the_edge_one_step_below_the_relaxed_spacing_are_found``
     - li1 touching the right edge of one cell, and li1 touching the left edge of the other from 0.200 and 0.205 um above it, in either order
     - located and summarised, li1 at 0.200; none at 0.205
   * - ``summarised_row_keeps_the_worst_of_its_sums_and_reaches``
     - li1 0.1 um from a left edge, against its own flipped copy (sum 0.2), li1 touching a right edge (0.1) and li1 crossing a right edge by 0.05 um (0.05), in either order
     - one row of 0.05 that names the crossing cell and gives the sum of 0.2
   * - ``farthest_reaching_edge_shape_of_a_partner_sets_the_row``
     - a partner with one li1 shape touching its edge and one crossing it by 0.05 um
     - the row is taken from the crossing shape
   * - ``least_clearance_is_the_nearest_shape_in_either_order``
     - poly ends 0.105 and 0.150 um above VGND, drawn in either order
     - one row of 0.21
   * - ``summed_met1_clearance_at_the_relaxed_spacing_is_not_a_row``
     - met1 0.085 and 0.080 um from the left edge, against its own flipped copy
     - none at 0.17 (m1.2, 0.17); a row of 0.16
   * - ``edge_shapes_that_the_partner_shadows_give_no_row``
     - poly from the bottom and the top edge in every site, the same as drawn and flipped
     - no row
   * - ``rail_one_step_short_leaves_the_partner_rail_unshadowed``
     - an li1 rail under VPWR that stops 5 nm short of its cell's right end, beside a full rail in the mirrored row
     - a row of 0 um at the short rail's top edge, where the two rails meet along the edge
   * - ``cut_rule_named_as_a_spacing_fails``
     - the exact-size rule ct.1 named as the mcon spacing
     - the run fails
   * - ``workers_give_their_results_in_the_order_of_the_items``
     - uneven work on 2,000 items
     - results in the order of the items
   * - ``bands_are_located_in_a_summarised_library``
     - the psdm notch of 0.455 um in a summarised library
     - the located psdm spacing of 0.455
   * - ``context_that_is_neither_located_nor_summarised_fails``
     - a context of ``sideways``, and none
     - the run fails and names the fault
   * - ``met1_bar_with_room_for_a_second_cut_is_found``, ``met1_bar_one_step_short_has_no_room``
     - one mcon on a 0.29 um met1 bar 0.72 and 0.715 um tall; two cuts need 2 x 0.17 + 0.23 (ct.2) + 2 x 0.075 (m1.5) = 0.72 um
     - ``contacts``: one finding at the cut; none at 0.715
   * - ``li1_bar_with_room_for_a_second_cut_is_found``, ``li1_bar_one_step_short_has_no_room``
     - one mcon on a 0.17 um li1 bar 0.57 and 0.565 um tall under wide met1; li1 needs no enclosure of mcon
     - ``contacts``: one finding; none at 0.565
   * - ``cut_of_another_connection_takes_the_room``
     - the 0.72 um bar beside an mcon of another connection 0.11 um to its right
     - a finding without the neighbour, none with it
   * - ``room_only_off_the_grid_is_no_room``
     - one mcon 1 nm above the grid on met1 bars ending at 1.924 and 1.925 um
     - none, since the second cut's corners would lie off the grid; one finding at 1.925
   * - ``connection_of_two_cuts_is_not_judged``
     - a 1.5 um met1 bar with two mcons, and with one
     - none with two cuts; one finding with one
   * - ``lost_gate_cut_is_found``, ``lost_source_cut_is_found``, ``lost_input_pin_cut_is_found``
     - ``aon33__inv_1`` without one of its two gate cuts, NMOS source cuts or input mcons
     - ``contacts``: one finding for poly, diffusion and li1
   * - ``cut_that_is_not_of_exact_size_is_a_finding``, ``cut_with_nothing_under_it_is_a_finding``
     - an mcon 0.175 um tall, one 0.175 um wide, and an mcon on met1 with no li1
     - ``contacts`` with rule ct.1 for each, and a cut with no li1 under it
   * - ``second_diffusion_cut_within_the_gate_clearance_is_no_room``, ``second_diffusion_cut_at_the_gate_clearance_is_found``
     - one licon1 on a source 0.27, 0.29 and 0.285 um wide beside a gate, under li1 that holds a second cut above the first; the second cut lies 0.05 um from the gate on the 0.27 um source and 0.07 um (licon.11) on the 0.29 um one
     - none; one finding; none
   * - ``hd_dlygate_poly_contact_has_no_room_inside_npc``
     - the poly contact of ``sky130_fd_sc_hd__dlygate4sd3_1`` at (0.975, 1.075) um with the shapes around it, read from the kit's GDS into ``tests/cases/perimetercheck/dlygate4sd3_1_poly_contact.txt``; its npc ends at 1.345 um
     - none
   * - ``second_poly_cut_inside_npc_is_found``
     - the same contact with its npc raised to 1.740 and 1.735 um; the second cut's top is at 1.620 um
     - one finding at the cut; none at 1.735
   * - ``rules_table_without_an_enclosure_of_a_cut_fails``
     - the rules table without via.4a
     - the run fails and names the rule
   * - ``li1_spacing_one_step_below_the_relaxed_value_is_found_in_both_orders``, ``li1_spacing_at_the_relaxed_value_passes_in_both_orders``
     - two li1 shapes 0.200 and 0.205 um apart in one cell, drawn in either order (second review, case 4)
     - ``minimum_edges``: li.3 spacing of 0.2 um below the relaxed value; none at 0.205
   * - ``li1_spacing_at_and_below_the_minimum_is_classed``
     - the same 0.170 and 0.165 um apart
     - at the kit minimum, and below it
   * - ``summarised_row_counts_the_pairs_of_a_class_and_keeps_the_least``, ``summarised_library_gives_no_row_between_the_minimum_and_the_relaxed_value``
     - three li1 shapes 0.165 and 0.160 um apart in either order, and 0.175 or 0.170 and 0.200 um apart, in a summarised library
     - one row of 2 pairs with the least 0.16; no row; one row at the minimum
   * - ``enclosure_below_the_relaxed_value_is_found_and_at_it_passes``
     - met1 0.035, 0.040 and 0.030 um past the left side of an mcon
     - m1.4 of 0.035; none; at the kit minimum
   * - ``enclosure_of_two_sides_that_meet_is_found_and_of_two_opposite_sides_is_not``
     - met1 0.07 um past the left and bottom sides of an mcon, then the left and right, then 0.075 past the left and bottom
     - m1.5 of 0.07; none; none
   * - ``poly_to_diffusion_spacing_is_measured_between_the_two_layers_in_both_orders``
     - poly 0.085, 0.090 and 0.070 um beside diffusion, drawn in either order
     - poly.4 of 0.085; none; below the kit minimum
   * - ``endcap_one_step_short_is_found``
     - a gate whose poly ends 0.155 and 0.160 um past the diffusion
     - poly.8 extension of 0.155 at both ends; no finding at 0.160
   * - ``corners_of_a_step_are_not_a_spacing_and_of_apart_shapes_are``
     - two poly rectangles whose corners lie 0.205 um apart, joined by a bar and apart
     - no poly.2 pair at the step; poly.2 of 0.205 between the apart shapes
   * - ``thick_oxide_rows_judge_only_shapes_over_hvi``
     - a diffusion contact 0.05 um from a gate, with and without hvi
     - licon.11 of 0.05 below the kit minimum; none without hvi
   * - ``implant_enclosure_leaves_out_the_edge_that_butts_a_tap``
     - n-type diffusion whose nsdm starts at its left edge, alone and with a p-tap butting that edge
     - nsd.5a of 0 at the left edge; none when the tap butts it
   * - ``gate_width_is_measured_across_the_diffusion_and_not_along_it``
     - a 0.5 um long gate on diffusion 0.500 and 0.505 um tall
     - difftap.2 of 0.5; none at 0.505, and never the gate length
   * - ``band_spacing_at_the_minimum_is_measured_across_abutment``
     - the psdm notch of the abutment cases 0.380 and 0.385 um wide
     - a merged psdm.1 spacing at the kit minimum for each pair; none at 0.385
   * - ``summarised_band_pairs_across_abutment_have_rows_of_their_own``
     - the psdm notch 0.380 um wide in a summarised library
     - rows of merged psdm.1 at the kit minimum, apart from the cell's own rows
   * - ``band_width_at_the_minimum_is_measured_across_abutment``
     - nsdm overlapping the neighbour's by 0.380 and 0.385 um at the shared edge
     - a merged nsdm.2 width at the kit minimum; none at 0.385
   * - ``gate_width_from_a_diffusion_step_to_a_poly_edge_is_not_measured``
     - an L-shaped diffusion that steps up 0.1 um beside a gate, with the step on the right and mirrored
     - difftap.2 of 0.5 across the gate only, never 0.3 from the step to the poly edge
   * - ``li1_squares_corner_to_corner_are_classed_by_the_distance_rounded_down``
     - two li1 squares whose corners lie 0.12 x 0.12 um (0.1697 um) and 0.08 x 0.15 um (0.17 um) apart, towards each diagonal and in either order
     - li.3 below the kit minimum; at the kit minimum
   * - ``partner_crossing_past_the_clearance_gives_a_row_of_zero``
     - li1 0.1 um from one edge, against partners whose li1 crosses the shared edge by 0.15 and 0.05 um, at the left and the right edge and in either order
     - one row of 0 um with two partner arrangements, never a negative value
   * - ``clearances_are_summed_top_with_top_and_bottom_with_bottom``, ``clearances_are_summed_left_with_right``
     - poly 0.15 um under one cell's top and 0.05 um over another's bottom, a top partner 0.10 um under its top, and poly 0.13 and 0.12 um from a left and a right edge, in either order
     - only the bottom-with-bottom row of 0.1 for the first pair, 0.25 top with top, 0.25 left with right
   * - ``expression_naming_no_layer_fails``, ``expression_without_a_layer_after_its_operator_fails``, ``sides_that_are_neither_opposite_nor_adjacent_fail``
     - a rules table with ``diffusion`` in licon.11, ``nwell over`` in nwell.8, and ``sides = "sideways"`` in m1.5
     - the run fails and names the rule
   * - ``crates/perimetercheck/tests/readers.rs``
     - missing, garbled and cut GDS, a GDS with an empty library record or in 0.1 nm units, missing and garbled LEF, a character that cannot start a LEF word, a statement that is neither parsed nor stripped, PROPERTY outside a macro, missing and garbled descriptions, an unknown key, rule, rule kind or LEF layer, empty and comment-only descriptions and LEF files, descriptions and LEF files cut short, and a set of LEF files with no macro
     - the run fails with a sentence that names the file, the line where there is one, and the fault

``crates/perimetercheck/tests/measure.rs`` holds the measurements to spacings, widths, jogs and corner distances just under and at each limit, and the cut of shapes to a window against the boolean clip, with corner distances rounded down (``corner_to_corner_distance_is_rounded_down``), and ``report.rs`` loads the report database in KLayout and holds the summary's columns in line for any check name. The context cases are in ``crates/perimetercheck/tests/context.rs``, and those of ``contacts`` and ``minimum_edges`` in ``contacts.rs`` and ``minimum_edges.rs``. The expected values of these cases are hand calculations from the relaxed values, which the table gives.

.. list-table::
   :header-rows: 1

   * - Fault
     - Damage
     - Caught by
   * - nwell step (``[[fault]]``)
     - the bottom edge of the nwell of ``aon33__buf_2`` raised by one 5 nm grid step, ``tests/faults/nwell_step.py``
     - ``abutment``: merged nwell jog of 0.005 um
   * - pin off track (``[[fault]]``)
     - LEF pin A of ``aon33__inv_1`` moved 0.1 um, ``tests/faults/pin_off_track.py``
     - ``grid``
   * - lost cut (``[[fault]]``)
     - the right one of the two gate cuts of ``aon33__inv_1`` removed, ``tests/faults/lost_cut.py``
     - ``contacts``: licon1 joins poly to li1 with one cut and has room for a second. ``signoff extract`` still matches the layout to the schematic (``lost_cut_keeps_lvs_clean`` in ``tests/scripts.sh``), and fails once both cuts are removed (``lost_gate_contact_fails_lvs``)
   * - unreachable pin (release 3)
     - a pin shortened so that no access via lands on it
     - ``pin_access``

Listed misses
-------------

These cases stay in the tests and pass while the kit gets them wrong. Each test fails once the kit catches its case, so that the list stays true.

.. list-table::
   :header-rows: 1

   * - Test
     - Miss
   * - ``hvntm_gap_over_two_narrow_cells``
     - Two one-site cells without hvntm side by side leave a 0.43 um hvntm gap between their neighbours. The kit measures pairs and a narrow cell between two neighbours, never four cells in a row.
   * - ``second_cut_that_fits_only_on_a_diagonal``
     - A 0.68 um square of met1 with one mcon 0.075 um from two sides holds a second cut 0.36 um right of and 0.395 um above it, 0.294 um away across the corners. ``contacts`` keeps a square clearance about each cut, so it finds no room.
   * - ``diffusion_contact_touching_a_gate``
     - A diffusion contact whose side touches the gate breaks licon.11 (0.055 um), but a spacing between two layers is measured only between shapes that neither overlap nor touch.
   * - ``poly_to_diffusion_across_abutment``
     - Poly 0.04 um from the right edge of one cell faces diffusion 0.04 um from the left edge of the next, 0.08 um apart, below poly.4 (0.075 minimum, 0.09 relaxed). ``abutment`` measures each layer against itself, and no rule that joins two layers.

A cell in the mirrored row is measured against one cell below at a time, and only over the x extent that both share, so a gap that needs the two cells below and one above together is not measured either, nor are shapes that meet only at a corner on the shared edge.

.. list-table::
   :header-rows: 1

   * - Test
     - Miss
   * - ``islands_meeting_at_a_corner_across_the_shared_edge``
     - A psdm island 0.5 um high over the left half of a two-site cell touches VGND. In the mirrored row two sites along, the flipped island starts where the one below ends, and the two meet at a point on the shared edge, which the kit's deck reports as psdm.1. The pair shares an x extent, but the merged shapes touch, so no spacing is measured.
   * - ``taps_meeting_at_a_corner_across_the_shared_edge``
     - The tap cell's implants as they were drawn before the single-stage header landed, a psdm island over the whole cell width from VGND, meet the same island of a tap one cell width along in the mirrored row at a point. The two cells share no x extent, so they are never measured together. ``signoff`` abutment found this arrangement in its array.

Results
-------

``reports/qa_audit.md`` holds the counts of the last audit of the three libraries by check and by kind, the ``abutment`` findings of hd and hdll by layer and rule, their ``minimum_edges`` pairs by rule and class, their ``contacts`` findings by kind, the ten cells that hold the most of each, and the run time on the hd library beside that of the KLayout deck ``sky130A_mr.drc`` with the ratios of their wall and CPU times, with the commit that it was run at. aon33 has no finding. Most hd and hdll findings are li1 pins off the platform's tracks, pwell pins, which the kit's GDS draws only as small pin squares, and merged psdm widths of 0.380 to 0.458 um, almost all at the shared VPWR edge of mirrored rows, which the kit's 0.38 um minimum allows and the 0.46 um relaxed value does not. In the ``make audit`` run of the report's commit, the largest groups of summarised rows are poly 0.105 um from an edge (959 of 1,097 poly rows in hd, 680 of 778 in hdll; 0.21 um across a rail, poly.2 relaxed 0.255), diffusion 0.135 um from an edge (549 of 669 and 324 of 432; 0.27, difftap.3 relaxed 0.325) and li1 0.085 um from an edge (447 of 653 and 174 of 408; 0.17, li.3 relaxed 0.205). Each of those sums is the kit minimum of its rule.

In the report's run (commit 42f65f6), hd has 81,563 pairs of edges at the kit minimum, in every one of its 437 cells, and hdll 61,519. The largest groups are li1 spacing (li.3, 15,950 pairs in hd), li1 width (li.1, 10,778), li1 enclosure of licon (li.5, 10,099) and poly width (poly.1a, 9,375). hd has 40 pairs below a minimum as ``minimum_edges`` reads the rules. 36 are npc spacings of 0.16 to 0.255 um that only abutting cells make (npc.2, 0.27 um). The other 4 are poly enclosures of a contact that fall below 0.08 um on one side in each direction along some piece of an edge (licon.8a), a Magic rule that no run here repeats. hdll has 10, of which 3 are nwell spacings across abutment (nwell.2a). ``contacts`` finds 4 connections in 3 hd cells and 4 in 3 hdll cells with room for a second cut at the relaxed values, among some 8,400 and 6,200 connections made by one cut. All five checks together took 1.5 s on two cores on hd, against 10.6 s for the KLayout deck, a wall-time ratio of 7.0 against the goal of 10, which the audit met with three checks (12.1). The deck kept 1.1 cores busy with two threads and the audit 1.8, and their CPU times stand at a ratio of 4.1. The shortfall stands in ``signoff/pending``.

Agreement
---------

``studies/qa/agreement.py`` holds perimetercheck to the kit's own decks. Every case cell is judged by perimetercheck, by the KLayout deck ``sky130A_mr.drc`` on the rules where the two hold the same value, and by Magic's DRC on the thick-oxide rules, whose values differ between the two decks. A case just past a thick-oxide limit fails one deck and passes the other (design review finding 8). The planted difftap.15a case at 0.295 um is an example, because it passes the KLayout deck's difftap.3 (0.27 um) and fails Magic's diff/tap.15a (0.30 um). The script gives each rule and cell two verdicts, violated or not, and compares them.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reference
     - Reference categories or messages
   * - li.1, li.3, m1.1, m1.2, m2.1, m2.2, poly.1a, poly.2, licon.2, ct.2, via.2, nwell.1, hvi.1, hvi.2a
     - ``sky130A_mr.drc``
     - the category of the same name
   * - licon.1
     - ``sky130A_mr.drc``
     - ``licon.1`` (not a rectangle) and ``licon.3`` (narrower than 0.17 um). The deck sets no upper bound.
   * - ct.1
     - ``sky130A_mr.drc``
     - ``ct.1``, ``ct.1_a`` and ``ct.1_b``
   * - via.1a
     - ``sky130A_mr.drc``
     - ``via.1a``, ``via.1a_a`` and ``via.1a_b``
   * - off-grid vertex
     - ``sky130A_mr.drc``
     - every ``*_OFFGRID`` category (38 layers)
   * - difftap.14, difftap.15a, nwell.8
     - Magic, ``drc(full)`` style
     - a message that ends in ``(diff/tap.14)``, ``(diff/tap.15a)`` or ``(nwell.8)``

perimetercheck runs with ``--checks grid,contacts,minimum_edges --report-only`` on each library description. It violates a width or spacing rule in a cell when a ``minimum_edges`` finding of that cell and rule measures below the kit minimum, compared in whole nanometres. A cut-size rule (licon.1, ct.1, via.1a) is violated by a ``contacts`` finding of that rule, and an off-grid vertex is a ``grid`` finding whose message starts with "GDS vertex".

Cases
~~~~~

The cases are every aon33 cell, a fixed sample of the kit libraries and planted cells. The sample takes every tenth macro of each library's LEF in name order, starting with the first, which gives 44 of the 437 hd cells and 34 of the 332 hdll cells. hd and hdll are audited whole, and the rows of the sampled cells are kept.

For every compared rule two planted cells are drawn with KLayout when the script runs: one at the kit minimum of ``tech/rules.toml``, which must pass, and one a 5 nm grid step below it, which must fail. The off-grid pair is an li1 rectangle whose right edge lies on the grid and 1 nm off it. The thick-oxide cases lie inside hvi as n-type diffusion under nsdm. The nwell.8 pair is two nwells, each holding p-type thick-oxide diffusion, so that Magic takes both as HV nwell. Each planted cell gets a LEF macro beside its GDS and a library description from ``tests/cases/agreement/planted.toml``. perimetercheck also measures the bands across abutment, so every planted shape is kept 1.5 um from the cell edges. The reference must fail the cell past each rule and pass the one at it, or the run fails.

The KLayout deck runs once (``thr=1``, ``feol``, ``beol`` and ``offgrid`` on) over a flat wrapper that places every case 5 um apart, and each report item is taken back to its cell by position. Magic runs once, reads the same cells from one GDS and checks them one at a time.

Listed misses
~~~~~~~~~~~~~

A disagreement is a listed miss, not a failure of the test. It must stand in ``signoff/pending`` as a row with the key ``miss:agreement:RULE:CELL`` and a reason that says which tool finds what, and the script prints such a row for every disagreement that has none. A disagreement on a planted case is listed in the same way.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every disagreement is listed, and every row names a disagreement of the run
   * - 1
     - a disagreement without a row, or a row under which the tools agree, that names no case of the run or a rule that is not compared
   * - 2
     - a check that cannot run: a deck, Magic or perimetercheck run that fails or writes no report, a report category that no deck writes, a compared category missing from the deck, an unparsed Magic message, a rule with no planted case, a reference that misjudges a planted pair, a sampled cell missing from the audit, a missing or garbled audit, or an unreadable row

The failing cases of ``tests/scripts.sh`` read the planted cells only (``--planted-only``) with a hand-written audit and small inputs in ``tests/cases/agreement``: a garbled audit, an audit that read one cell too few, a deck that writes no report, a report with an unknown category, a failing Magic, an unparsed Magic message, an unlisted disagreement, a row under which the tools agree, and a copy of the script without the li.3 case.

Results
~~~~~~~

The table comes from a run of ``studies/qa/agreement.py`` at commit 883b841, pinned to two cores, which took 18 s. ``qa_agreement`` in ``tests/scripts.sh`` repeats it.

.. list-table::
   :header-rows: 1

   * - Reference
     - Rules
     - Cells
     - Verdicts
     - Agree
     - Disagree
     - Listed
   * - ``sky130A_mr.drc``
     - 18
     - 123
     - 2,214
     - 2,214
     - 0
     - 0
   * - Magic
     - 3
     - 123
     - 369
     - 369
     - 0
     - 0

For every rule, the only cell that either tool fails is the planted case past it. Outside the sample, perimetercheck finds a ``pwell`` pin box (GDS 122/16) of ``sky130_fd_sc_hd__a2111oi_1`` off the grid, a purpose for which the deck has no off-grid check. That cell would be a disagreement if the sample held it.
