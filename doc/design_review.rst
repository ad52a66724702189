Design review
=============

aon33 is a 3.3 V library of always-on cells drawn with the thick-oxide devices. The thirteen findings of the plan's first review were fixed in the plan before design work started. A second review filed four cases against the plan, and all four hold. Cases 1 and 3 were checked with single-device ngspice runs (``reports/review_cases.md``). Cases 2 and 4 were judged by reasoning, because their parts are not built yet. The parts of the plan that changed after the first cells were built were reviewed again (findings 14 to 18), and so was the staged header once it became a pair of row cells (findings 19 to 22). A later review of the plan took up the row-cell width, the tap distance and the synchronisers (findings 28 to 31). The plan was fixed for each of these findings, and none of them is covered yet, because the parts they concern are not built.

The first slice of release 1 contains the template, the rules table, the geometry core and the cells ``aon33__inv_1``, ``aon33__buf_2`` and ``aon33__tap_1``, with their Liberty at the three corners from the characteriser, and the QA kit's ``grid``, ``lef`` and ``abutment`` checks. Every row whose covering test belongs to a part that is not built yet stands in ``signoff/pending`` until that part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Headers sized for a 5% drop at 2 mA need about 130 um of PMOS in 85 fingers. The middle of that band is about 34 um from an n-tap, past the 15 um of LU.3, and no tap spacing fits it.
     - high
     - Each header drives its own 2 pF and 0.25 mA share at no more than 3% drop at ss. Taps are placed as in the kit's platform (``tapcell -distance 14``), 28 um apart in a row with rows staggered by 14 um, and no row cell was to be wider than 26.5 um (finding 15). Finding 28 replaced that cap with a reach bound.
     - ``signoff`` drc of the header cells placed between taps, and ``signoff`` routed on the wake controller. Headers are release 2 and the block release 3, and both stand in ``signoff/pending`` until then.
   * - 2
     - A chain of ordinary buffers turns all four groups of the staged header on within about 0.6 ns, so the peak at ff is about 9.5 times I_max.
     - high
     - Each stage is an explicit delay element whose current comes from a long-channel PMOS, so that it tracks the switches. The stage delays are part of the sizing search at ff, which is checked at the other corners and at the skewed points. Targets for the wake ratio are stated.
     - Wake testbench rows for peak inrush and wake time over bound. Release 2, in ``signoff/pending`` until then (``plan:study:header_wake``).
   * - 3
     - Q_tot was integrated over the wake-time window, so the wake time can never fall below Q_tot / I_max while the peak stays under I_max. A wake time taken at 50% passes and the planted fault is never caught.
     - high
     - Q_tot is integrated to a 95% crossing found by its own measure. It must agree within 10% with the hand figure C x 0.95 x VDD plus the charge that the load resistor draws over the same window (the integral of VVPWR / R) plus the switches' gate charge (finding 20). The planted fault changes only the wake-time threshold.
     - ``[[fault]]`` wake below bound, and a unit test of the bound with the wake time on either side of it. Release 2, in ``signoff/pending`` until then (``plan:fault:wake_below_bound``, ``plan:study:header_qtot_check``).
   * - 4
     - No hvntm was drawn, although every thick-oxide NMOS needs it at 0.185 enclosure. Magic ignores hvntm when it reads GDS and the KLayout deck checks it only where it is drawn, so the flow passes without it.
     - high
     - hvntm is a template band from y = 0 to 1.665 in every logic cell. The tap cell draws none (own finding B), and its p-tap is placed at least 0.225 above VGND.
     - Rust tests in the geometry crate: ``hvntm_encloses_thick_oxide_nmos`` on every generated cell, ``hvntm_one_grid_step_short_fails`` against the relaxed enclosure of 0.225 um, ``missing_hvntm_layer_fails`` and ``nmos_outside_hvi_fails``. ``signoff`` drc. ``abutment`` on hvntm, which runs on every ``make`` and finds no hvntm gap in aon33, the tap cell's 0.91 um gap included.
   * - 5
     - Constraint tables at 7 x 7 with a 10-step bisection at three corners take about 32,000 transients, about 70 minutes on two cores, with 7 s of model loading in every ngspice session.
     - high
     - Constraint tables are 3 x 3 with a 6-step bisection seeded from the neighbouring point, and one session runs each cell and corner.
     - The ``signoff run`` time measured on two cores in ``doc/signoff_time.rst``, and the characterisation time of the central cells in ``doc/characterisation.rst``, both repeated at every release (own finding F).
   * - 6
     - A lone fill_1 (0.48 wide) breaks nwell.1 (0.84) and hvi.1 (0.60), and fill_2 is below the relaxed nwell width.
     - medium
     - nwell, hvi and hvntm overhang every cell by 0.265 on both sides, equally, so they merge on abutment.
     - ``signoff`` drc of every fill cell and ``minimum_edges`` on aon33. Fill cells are release 1 but not built yet, and stand in ``signoff/pending``.
   * - 7
     - The block flow had no filler step, so one- and two-site gaps left wells and markers with gaps under their spacing.
     - medium
     - The block flow fills gaps with fill_8, fill_4, fill_2 and fill_1 after detailed placement.
     - ``signoff`` routed on the wake controller. Release 3, in ``signoff/pending`` until then.
   * - 8
     - The agreement test paired rules that Magic and the KLayout deck hold at different values (thick-oxide diffusion spacing 0.30 against 0.27, nwell spacing 2.0 against 1.27), so a case near the limit fails one and passes the other.
     - medium
     - Agreement with the KLayout deck only where both hold the same value. Thick-oxide rules are held to Magic's DRC, and the rules table keeps both rows.
     - Agreement tests against the KLayout deck and against Magic. QA kit, release 1, not built yet, in ``signoff/pending``.
   * - 9
     - A LEF pin moved off its track by less than half its width still covers a track crossing and overlaps its GDS bar, so neither ``grid`` nor ``lef`` reports it.
     - medium
     - ``grid`` requires each pin's centre line on a track, and ``lef`` requires each LEF pin rectangle to lie wholly inside labelled GDS metal of its net.
     - ``[[fault]]`` pin off track, moved by 0.1 um, which ``signoff`` faults runs. The planted cases ``pin_moved_by_a_tenth_of_a_micron_is_off_track`` and ``pin_moved_by_a_whole_pitch_stays_on_track_and_leaves_its_metal`` in ``crates/perimetercheck/tests/planted.rs``.
   * - 10
     - With SLEEP high and only a capacitor on VVPWR, the operating point puts VVPWR at VDD through the off header, so the 95% crossing never happens.
     - medium
     - The load is 2 pF in parallel with 13.2 kohm, which holds VVPWR near 0 V in sleep. A second wake after re-entering sleep is simulated too.
     - Wake testbench, both wakes, at every corner. Release 2, in ``signoff/pending`` until then.
   * - 11
     - The tap cell's implant islands reach the row edges, so a check that demands equal top and bottom profiles reports every tap against its mirrored neighbour.
     - medium
     - ``abutment`` reports a jog or notch in the merged layer below its relaxed spacing or width, not any difference of profiles.
     - ``[[fault]]`` nwell step, which ``signoff`` faults runs. The planted cases ``tap_junction_with_implant_islands_is_legal``, ``notch_just_under_relaxed_spacing_is_found`` and ``notch_at_relaxed_spacing_passes`` in ``crates/perimetercheck/tests/planted.rs``.
   * - 12
     - The .mag XOR would differ on npc, which Magic regrows at its own enclosure, and would hide a missing hvntm.
     - low
     - The layers that Magic makes itself (nsdm, psdm, hvi, hvntm, npc) are left out of the XOR and checked by their own tests.
     - .mag round-trip test. The .mag writer is release 1 but not built yet, and stands in ``signoff/pending``.
   * - 13
     - ``pin_access`` as first worded would call all 1,707 li1 pins of hd unreachable.
     - low
     - Access is judged on the library's own pin layer, via1 at a track crossing for met1 pins and mcon on a met1 track for li1 pins.
     - ``pin_access`` on hd and hdll with a planted unreachable pin. Release 3, in ``signoff/pending`` until then.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The steady-drop load of 13.2 kohm draws only 220.8 uA at 3.00 V. A 17-finger switch then drops 85.5 mV and passes, although it drops 97.1 mV at the specified 0.25 mA and misses the 90 mV target.
     - high
     - The steady drop is measured with a 0.25 mA current source on VVPWR at 3.00 V and ss, 100 C. Both headers get 19 fingers of 1.53 um (29.07 um, 86.7 mV for the device alone), and 20 fingers if the extracted straps and vias add more than about 13 ohm. The resistor stays for the wake runs.
     - Steady-drop row of the header study on the extracted headers. Release 2, in ``signoff/pending`` until then (``review:case1``).
   * - 2
     - tau is fitted on ``dfxtp_1``, which has no reset, while the first flip-flop of ``sync2_1`` and ``sync3_1`` carries RESET_B devices that change the loop gain and node capacitance.
     - medium
     - tau is fitted on the extracted first flip-flop of each synchroniser with RESET_B high at every corner, and ``dfxtp_1`` is reported beside it. Finding 30 later removed the synchronisers' reset, so the fit is made on the first flip-flop as drawn.
     - Synchroniser study. Release 3, in ``signoff/pending`` until then (``review:case2``).
   * - 3
     - The chain speed is set by long-channel NMOS and the charge of VVPWR by the PMOS switches, and no skewed corner is run. The kit's ``sf`` corner at 3.60 V and -40 C moves the NMOS to PMOS current ratio 1.40 times from tt, against 1.22 at ff, so DONE can come early there.
     - high
     - The wake testbench also runs the kit's ``sf`` and ``fs`` sections at 3.00 V, 100 C and 3.60 V, -40 C. DONE order and the 1 mA limit must hold there, and the sizing search is checked at them.
     - Wake testbench at the three corners and at the four skewed points, which are the project's own study and not ``signoff`` corners (finding 17). Release 2, in ``signoff/pending`` until then (``review:case3``).
   * - 4
     - ``minimum_edges`` reports only pairs at the kit minimum or below it, so a li1 spacing of 0.175 against a relaxed 0.205 passes, and nothing else in the flow catches it.
     - medium
     - For aon33 every pair below the rule's relaxed value is a finding. hd and hdll keep the count at exactly the kit minimum.
     - Planted li1 spacing of 0.200 in ``tests/cases/``, which must be reported, beside one at 0.205, which must not. QA kit, release 1, not built yet, in ``signoff/pending`` (``review:case4``).

Review of the changed parts
---------------------------

After the first cells were built, the plan changed in five places. NMOS diffusion starts 0.55 above VGND, the tap cell is three sites wide with no hvntm, the routed block is made by OpenROAD-flow-scripts on a platform of the project, both headers have 19 switch fingers of 1.53 um for the 0.25 mA steady drop, and the wake testbench adds the kit's ``sf`` and ``fs`` sections. These parts were reviewed again, and the plan was fixed as below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The floorplan step of the flow removes instances that have no logic output. A small block whose header had SLEEP as its only signal pin lost the header, and Yosys with ``opt_clean -purge`` drops it too. ``signoff`` routed then fails, because the block no longer uses every row cell.
     - high
     - Synthesis is skipped for the hand-written netlist (``SYNTH_NETLIST_FILES``), and every instance is marked dont-touch before floorplan. The headers join the block netlist when they are built.
     - The project's check that the routed database holds every instance of the netlist, and ``signoff`` routed. Release 3, not built yet, in ``signoff/pending`` (``plan:block:placement_check``, ``aon33:routed``).
   * - 15
     - The staged header does not fit 23 um. The 19 switch fingers take 15.7 um of diffusion, and eight delay-element pull-ups and the DONE driver on separate nets add at least 7.6 um with their breaks, 26.6 um with the edges. Their gate pads cannot sit under the switch fingers (0.135 to the switch poly against 0.255 relaxed).
     - high
     - Taps are placed as in the kit's platform (``tapcell -distance 14``), 28 um apart in a row with rows staggered by 14 um, so a row cell could be 26.5 um wide (replaced by the reach bound of finding 28). The staged header's floorplan is budgeted before drawing, and the chain moves into a companion cell if it does not fit. The schematic pre-study showed that it does not, so the staged header is ``aon33__header_staged4`` with ``aon33__header_chain4`` beside it in the same row.
     - ``signoff`` drc of the header cells placed between taps. Release 2, not built yet, in ``signoff/pending`` (``plan:cell:aon33__header_staged4``, ``plan:cell:aon33__header_chain4``).
   * - 16
     - A wake time over bound of at most 1.5 at tt cannot be met. I_max is held at ff, and the tt current is 0.69 times the ff current (158.8 against 228.9 uA/um by the plan's review, 157.0 against 226.2 uA/um from ``studies/review/run.sh studies/review/on_current.sp`` at tt and ff), so even a flat current gives 1.44 at tt.
     - medium
     - The 1.5 target is a stretch row at ff, where the sizing is done. At least 1.0 holds at every corner, and the ratio at the other corners is reported.
     - Spec rows of the wake testbench. Release 2, not built yet, in ``signoff/pending`` (``plan:study:header_wake``).
   * - 17
     - A ``signoff`` configuration with only the skewed corners is refused, because it needs a typical and a slow corner. Adding the four skewed points to the library's corners judges every cell there, which needs Liberty at seven corners and about 20 more minutes of CI.
     - medium
     - The four skewed points are the project's own study on the extracted headers, about eight ngspice sessions. Its limits are stated, and a miss fails CI.
     - The skewed-point wake study, with a planted case of DONE before VVPWR reaches 95%. Release 2, not built yet, in ``signoff/pending`` (``plan:study:header_wake_skewed``).
   * - 18
     - ``signoff`` drc does not see an empty site or a missing tap. A one-site gap is DRC-clean because the 0.265 well overhangs overlap, and Magic's latch-up rule judges a 15 um reach, not a tap pitch.
     - low
     - The project's check on the routed database reports uncovered sites and the tap pitch of every row.
     - That check, with a planted one-site gap and a planted missing tap. Release 3, not built yet, in ``signoff/pending`` (``plan:block:placement_check``).

Review of the staged header
---------------------------

The staged header became a pair of row cells after a schematic pre-study showed that the switches, the delay elements and the DONE delay do not fit one cell. It was then reviewed on a schematic bench in which the chain's current-starved elements drive the four switch groups at ff, tt, ss and the skewed sections. On that bench the peak stayed under 1 mA at ff (0.955 mA), ``fs`` (0.935 mA) and ``sf`` (0.815 mA), and the planted 50% wake-time fault was caught at ff. These and the figures of findings 19 to 21 are figures of the plan's review (Design review of the plan, section Review of the staged header), except where a deck is named. The review's schematic bench is not in the repository, and none of these figures is a result of the built cells. The plan was fixed as below, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The DONE delay was to be at least 0.3 ns at ``sf``, but the gap from the last gate to VVPWR at 95% is largest at ss (1.83 ns with real gate edges, against 1.43 ns at ``sf``, 3.00 V, 100 C). A 0.3 ns element sized at ``sf`` gives 0.49 to 0.82 ns at ss, so DONE rises about 1 ns early.
     - high
     - The DONE delay is sized at ss and at the skewed sections at 3.00 V, 100 C, with margin.
     - Rows for DONE after VVPWR reaches 95% at every corner and skewed point, with a planted early DONE. Release 2, not built yet, in ``signoff/pending`` (``plan:study:header_wake`` for the three corners, ``plan:study:header_wake_skewed`` for the skewed points and the planted case).
   * - 20
     - The hand figure for Q_tot left out the load resistor's charge, so it was 1.26 times low at ff and 1.91 times low at ss. The check would fail a good design or need a tolerance too loose to catch a factor of 2. With the resistor's share the two agree within 1%.
     - medium
     - The hand figure is C x 0.95 x VDD plus the integral of VVPWR / R plus the switches' gate charge, and Q_tot must agree with it within 10%.
     - The Q_tot cross-check of the wake study. Release 2, not built yet, in ``signoff/pending`` (``plan:study:header_qtot_check``).
   * - 21
     - A current-starved element draws 2.7 to 7.8 uA of bias in every state, against 70 pA of leakage for all 19 switches at ss. The deck ``studies/header/switch_leakage.sp`` gives that 70.1 pA at ngspice's default gmin and 13.1 pA at 1e-15 S (``studies/review/run.sh studies/header/switch_leakage.sp ss``). If the bias is simply switched off, the gates float. At ``fs``, 3.00 V, 100 C a gate settled at 1.78 V and VVPWR dropped 8.3%.
     - high
     - Bias flows only from the fall of SLEEP to the rise of DONE, and after DONE each gate is held at its rail by a full-strength device. The chain has supply current rows, awake and asleep.
     - Supply current rows of the chain at every corner, and the steady drop with the chain in place. Release 2, not built yet, in ``signoff/pending`` (``plan:study:header_chain_current``).
   * - 22
     - The routed block still wired SLEEP into ``header_staged4`` and took DONE from the last header.
     - low
     - SLEEP drives ``header_chain4``, whose G0 to G3 drive ``header_staged4``, and its DONE goes to ``sync3_1``.
     - ``signoff`` routed on the wake controller. Release 3, not built yet, in ``signoff/pending`` (``aon33:routed``, ``plan:block:wake_ctrl``).

A quick re-wake, a glitch on SLEEP and a sleep request during a wake were not modelled, because the chain's topology is not drawn yet. They belong to the testbench of ``aon33__header_chain4``.

Review of the row-cell width, the tap distance and the synchronisers
--------------------------------------------------------------------

A study of the release 3 cells showed that the flip-flop pairs and triples of the synchronisers do not fit the 26.5 um gap that the kit platform's taps leave. The plan was changed to take the width limit from latch-up in a single row and to drop the synchronisers' reset, and the change was reviewed with the kit's 3.3 V flip-flops as the size reference and OpenROAD's own tap placement. The figures are those of the plan's review (Design review of the plan, section Review of the row-cell width, the tap distance and the synchronisers). None of the four findings is covered yet, because the cells and the block that they concern are not built, and each covering run stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A cap of 57 sites still leaves ``sync3_1`` out. Three stages of the size of the kit's 3.3 V ``dfxtp_1`` come to about 63 sites at the kit minimums, even with no reset. The middle of a 61-site cell between two taps lies 15.28 um from the nearer tap contact edge, past the 14.915 um of Magic's latch-up rules, and such a cell fits neither a 55-site nor a 59-site inner gap.
     - high
     - The limit is a reach bound. Every diffusion of a row cell lies within 14.2 um of its nearer side, and a wider cell keeps a band free of diffusion in its middle. The block's tap distance is taken from its widest row cell. This replaces the 26.5 um cap of findings 1 and 15.
     - ``signoff`` drc of each row cell between taps, and the routed block in Magic's full rules. The cells past 28.4 um and the block are release 3, in ``signoff/pending`` (``review:finding28``).
   * - 29
     - Wide cells cannot stand in the boundary rows (26-site gaps at a distance of 14 um), and each needs an inner gap of its own. A square block of about 540 um² at 60% utilisation has 7 rows of 66 sites and only three inner gaps wider than 34 sites against four cells that need one, so detailed placement fails. A two-row block has no inner row. The staged pair (34 and about 21 sites) fits no 55-site gap.
     - medium
     - The floorplan is sized by counting inner gaps against the cells wider than a boundary gap, and the project's block check reports the count. The chain cell is placed near the switch cell, not beside it.
     - The project's check of the routed database. Release 3, in ``signoff/pending`` (``review:finding29``, ``plan:block:placement_check``).
   * - 30
     - With no reset in the synchronisers, three cycles of reset do not flush ``sync3_1``. With SLEEP taken straight from ``sync2_1``, a power-up state of 0 starts a wake during reset, and two stages of ``sync3_1`` still hold their power-up values when reset is released. Q is X in gate-level simulation, and in silicon DONE can read false for two cycles in the middle of a wake.
     - medium
     - A ``dfrtp_1`` that resets to asleep drives SLEEP, reset is held for at least six cycles with the clock running, and the controller's clock is 10 MHz.
     - The wake controller's testbench, with no X after reset release from power-up states of 0 and 1. Release 3, in ``signoff/pending`` (``review:finding30``).
   * - 31
     - Setup and hold of a synchroniser found from push-out cannot be disturbed 30% short of their value, which ``signoff`` asks of every constraint. At a setup of 110 ps and a tau of 60 ps, 77 ps still captures with 71 ps of push-out, and Q, a clock later, is on time. Only a setup above 256 ps would be disturbed, and no hold would.
     - high
     - The synchronisers' setup and hold are found by capture (D reaches Q two or three edges later), with a few ps of margin beyond the capture point.
     - ``signoff`` arcs of ``sync2_1`` and ``sync3_1``. Release 3, in ``signoff/pending`` (``review:finding31``).

The review found that OpenSTA and Yosys read a Liberty cell with two ``ff`` groups. It did not examine the fit of tau or the latch-up margin at row ends (14.725 um against 14.915 um in a quick calculation).

Own findings
------------

These came up while the first slice was drawn, characterised, audited and signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Magic regrows hvntm 0.185 around every thick-oxide NMOS, bridges pieces closer than 0.7 um and then cuts out each p-tap grown by 0.185. With NMOS diffusion 0.30 above VGND, the NMOS of two mirrored rows lie 0.60 apart, so their regrown hvntm bridges across VGND. Where the taps of the two rows are staggered, the cut around a p-tap leaves a sliver 0.39 um wide, which fails hvntm.1 in the abutment array of ``signoff``.
     - high
     - NMOS diffusion starts 0.55 above VGND (template, devices), so the NMOS of mirrored rows lie 1.10 apart and their regrown hvntm stays 0.73 apart. The largest single NMOS finger is then 0.89 um.
     - ``signoff`` abutment, which failed with 0.30 and passes with 0.55.
   * - B
     - A band of hvntm cut around the p-tap cannot meet the relaxed hvntm width and spacing (both 0.84) inside the 1.665 band height. The piece above the cut and the gap below it each need 0.84.
     - medium
     - The tap cell draws no hvntm and is three sites (1.44 um) wide. The neighbours' 0.265 overhangs then leave a gap of 0.91, above the relaxed spacing. Its p-tap island of psdm spans the cell width, and nsdm stops at it.
     - ``signoff`` drc and abutment of ``aon33__tap_1``. The ``abutment`` check of the QA kit measures the gap over the tap as a narrow cell between every pair of neighbours on every ``make``, and ``tap_junction_with_implant_islands_is_legal`` holds it.
   * - C
     - The poly contact to diffusion spacing has two values in Magic's rules: licon.14 (0.19) and licon.9 (0.235) to p-diffusion. Drawing at the relaxed licon.14 alone would put the gate contacts 0.23 from the PMOS.
     - medium
     - The generators space gate contacts by the larger of the two relaxed values (0.285).
     - ``signoff`` drc of every cell, and the budget of the gate contact row in the geometry core, which asserts one cut row between the device bands.
   * - D
     - lef21 ends a SITE definition with ``END aon33_site ;``, which the LEF readers of ``signoff`` refuse, so the site was reported as undefined.
     - low
     - The site LEF is written as text by the geometry core, and the macros through lef21.
     - ``signoff`` lef, size items of every cell.
   * - E
     - ngspice's default gmin of 1e-12 S across every junction is larger than the leakage of the off thick-oxide devices at 25 C. With it, the leakage of ``aon33__inv_1`` with A high read 0.0109 nW, of which 0.0000313 nW is the device.
     - medium
     - The characteriser and the sign-off configuration set gmin to 1e-15 S.
     - ``signoff`` arcs, which compares each leakage state at both values of gmin, and the leakage rows of the cross-check tests (``doc/characterisation.rst``).
   * - F
     - The characterisation of the three central cells takes 67.6 s on two cores, about 9.5 s of each session being the loading of the models. Extrapolated by device count, the sixteen cells of the plan take about 62 minutes at three corners, against the 15 minutes of the plan, and the sequential cells take over four fifths of it.
     - high
     - Not fixed. The method must be made about four times cheaper for the sequential cells before release 3.
     - ``plan:ci:characterisation_time`` in ``signoff/pending``, and the run time in ``doc/characterisation.rst``.
   * - G
     - lef21 ends the MACRO line with a semicolon (``MACRO aon33__inv_1 ;``), which LEF does not allow and which lef21 itself refuses to read, so the committed abstracts could not be audited.
     - medium
     - The geometry core's LEF writer writes the MACRO line without the semicolon.
     - Every audit of aon33 reads ``build/lef`` through lef21, and ``signoff`` rebuilt holds ``lef/`` to it.
   * - H
     - ``abutment`` measured on pairs of cells misses a gap that spans a narrow cell. A two-site cell without hvntm between two logic cells leaves a 0.43 um hvntm gap, under the 0.84 um of hvntm.2, while each pair of neighbours is legal.
     - medium
     - Cells narrower than twice the halo of a layer are also measured between every pair of neighbour profiles, and a finding must be one that neither pair shows. Two narrow cells side by side are still measured as pairs and triples only.
     - ``hvntm_gap_over_a_narrow_cell_is_found``. The listed miss ``hvntm_gap_over_two_narrow_cells`` stays in ``crates/perimetercheck/tests/planted.rs``.

Repairs of the first slice
--------------------------

The first slice was tried as a new user would try it, and its tests and scripts were given bad inputs. The faults below were found and repaired at their cause. The Rust tests are in ``crates/geometry/tests`` and the script tests in ``tests/scripts.sh``. The planted inputs of R2, R3 and R7's set-up cases were run through the scripts before the repair, which passed them or gave the one message for both. The Rust tests use the repaired interfaces and do not build on the code before the repair, so each fault of R4 to R7 was instead put back into a copy of the repaired code, one at a time, and the tests failed on every one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The README's commands stop at the Makefile with an empty HOME, because rustup looks for its toolchains under HOME. ``tools/setup.sh`` and ``.ci/run`` set ``RUSTUP_HOME`` for themselves only, so CI hid the fault.
     - high
     - The Makefile takes the rustup home beside the installed cargo where HOME holds no toolchain, and ``tools/setup.sh`` asks the Makefile for the toolchain. ``.ci/run`` runs the README's test command as written, with an empty HOME and no toolchain variables.
     - ``.ci/run`` on a clean clone.
   * - R2
     - CI closed on ``tests: 0 passed, 0 failed`` with exit 0 on a log with no test result.
     - high
     - ``tools/count_tests.sh`` adds up the cargo and script results and fails on a log with no result, on no test run, on an unreadable result line and on an ignored test.
     - ``count_empty_log``, ``count_no_test_ran``, ``count_garbled_result``, ``count_garbled_script_line``, ``count_ignored_test``, ``count_failed_test`` and ``count_missing_log``.
   * - R3
     - The study runner passed with no output on a deck whose ``echo result`` was misspelt, and with a figure missing when ngspice reported an invalid vector.
     - medium
     - The runner fails on any ngspice error or warning, on a log with no result row and on a figure without a numeric value.
     - ``study_misspelt_result``, ``study_invalid_vector``, ``study_missing_figure`` and ``study_missing_deck``, beside ``study_divider``, whose figures match the hand calculation of a 1k/2k divider at 3.3 V (2.2 V, 1.1 mA).
   * - R4
     - The template reader took values that break the template: a site 0.485 wide, met1 pitch and offset, met2 offset, ``nmos_bottom`` 0.545 and ``ptap_bottom`` 0.22. ``minimum_tracks`` was read and never used.
     - medium
     - The reader holds the row height, site width and met1 pitch to the specification, met1 tracks half a pitch from the rails, met2 tracks on the site centres, and NMOS 0.55 above VGND (finding A). The budget holds the p-tap to the relaxed hvntm.3 value and the PMOS band to the poly end cap and half the poly spacing below VPWR. The pin generator refuses a pin that covers fewer than ``minimum_tracks`` tracks.
     - ``values_fixed_by_the_specification_one_step_off_fail``, ``tracks_one_step_off_fail``, ``pins_must_cover_three_tracks``, ``nmos_one_step_closer_to_vgnd_fails``, ``budget_one_step_past_each_relaxed_rule_fails`` and ``pins_cover_the_template_minimum_of_tracks``.
   * - R5
     - Deleting the difftap.9 line of the budget left every test green, because hvntm.3 sets the same NMOS limit.
     - low
     - The budget test moves the hvntm band out of the way and then the NMOS band one grid step past difftap.9.
     - ``budget_one_step_past_each_relaxed_rule_fails``.
   * - R6
     - The hvntm check found NMOS only through hvi, so ``aon33__inv_1`` without hvi and hvntm passed. ``read_gds`` skipped layers and elements that it did not know.
     - high
     - Every diffusion not wholly inside nwell is NMOS, and must lie inside hvi as well as inside the grown hvntm. ``read_gds`` fails on a layer, purpose or element that the project does not draw.
     - ``nmos_outside_hvi_fails`` and ``unknown_gds_layers_and_elements_fail``.
   * - R7
     - A missing ``count`` gave line 0, the hvntm.3 budget error named no line, a deleted rules row made the generator panic, and ``tools/setup.sh`` gave one message for an unset and a wrong ``PDK_ROOT``. The reader tests compared only the file name.
     - low
     - A missing key names its section's line, budget errors name the template line and the rules row, the generators return an error that names the rule and the file, and the set-up script names the path. Every reader test asserts the exact line.
     - ``missing_template_key_names_its_section``, ``budget_error_names_both_files_and_lines``, ``a_missing_rule_fails_with_its_name_and_file``, ``setup_pdk_root_unset`` and ``setup_pdk_root_without_sky130a``.
   * - R8
     - Some tests restated the committed values: numbers copied from the rules table, edits of 1.44 to 1.44 and 0.205 to 0.205, and a hard-coded enclosure.
     - low
     - Each limit is derived from the rules table and the template and moved one grid step to each side. The rounding of relaxed values is held to a hand calculation, and an unknown deck is named ``nodeck``.
     - ``relaxed_value_matches_hand_rounding``, ``relaxed_value_one_step_off_fails_in_both_directions`` and ``drawing_value_is_the_larger_of_two_decks_in_either_order``.

Repairs of the built slice
--------------------------

A later review ran the QA kit on damaged copies and bad inputs, probed the product code with small mutations and used the views in OpenSTA, OpenROAD, Yosys and Icarus as a library user would. The faults below are what it found, apart from the tap spacing across rows, which is a separate item. The Rust tests are in ``crates/characterise/tests/characterise.rs`` and ``crates/perimetercheck/tests``, and the script tests in ``tests/scripts.sh``. The tests of S1 pass on the code before the repair, because they cover limits that had no test. Each of the seven mutations of S1 was therefore applied to a copy of the code, one at a time, and its test failed on every one. The tests of S2, S3 and S6 were run on a copy with the code before the repair, and each of them failed there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Seven limits and picks had no test. The output edges of a positive-unate arc could be swapped in the session deck, ``max_capacitance`` written from the largest input transition, a grid point one past the index accepted, the ``lef`` finding for a pin with no labelled GDS metal dropped, the abutment halo taken from the smaller limit, a LEF value that is not a whole nanometre left unrecorded and a GDS in another database unit skipped, and every test stayed green.
     - medium
     - A test for each, with a case on both sides of the limit where there is one. The halo case draws a 1.5 um nwell gap, between the relaxed nwell.1 (1.01 um) and nwell.8 (2.4 um).
     - ``buffer_deck_measures_a_rising_output_on_the_rising_input``, ``inverter_deck_measures_a_falling_output_on_the_rising_input``, ``output_limit_is_the_largest_load_and_input_limit_the_largest_slew``, ``grid_point_on_the_last_index_passes_and_one_past_fails``, ``pin_without_labelled_metal_is_a_finding_of_lef``, ``nwell_gap_between_the_width_and_spacing_values_is_found``, ``lef_value_that_is_not_a_whole_nanometre_is_found`` and ``gds_in_tenths_of_a_nanometre_fails``.
   * - S2
     - A ``[pg_pin]`` table with no primary power was accepted, and the Liberty got ``related_power_pin : "";``. A macro without SIZE was left out of ``abutment`` without a word. The note that a macro without GDS is a finding of ``lef`` was printed when ``lef`` did not run.
     - medium
     - The characteriser's configuration must hold exactly one ``primary_power`` and one ``primary_ground`` pin, and the Liberty writer fails without them. ``abutment`` names every macro without SIZE in its note. When ``lef`` does not run, the note names the macros without GDS and says that no check looked at them.
     - ``supplies_without_exactly_one_primary_power_and_one_primary_ground_fail_to_load``, ``liberty_relates_pins_to_the_primary_supplies_and_fails_without_one``, ``macro_without_size_is_named_by_abutment`` and ``macro_without_layout_is_named_when_lef_does_not_run``.
   * - S3
     - A character that lef21 cannot lex gave ``lef21 cannot parse the statement at "" ()`` with no line, and GDS errors printed Rust debug text such as ``RecordDecode(BgnLib, NoData, 0)``.
     - low
     - The LEF reader matches lef21's error variants and gives the line and the character. One GDS opener in the geometry core, used by both crates, turns each gds21 error into a sentence that names the file and the fault, and holds both readers to the 1 nm database unit.
     - ``character_that_lef_cannot_lex_fails_with_its_line``, ``garbled_gds_fails_with_a_sentence``, ``cut_gds_fails`` (cut halfway and after the header) and ``gds_with_an_empty_library_record_fails_with_a_sentence``.
   * - S4
     - With Icarus and a 1ns/1ps testbench, Y of ``aon33__inv_1`` followed A with no delay. The review put this down to a missing ``timescale``, but every model has carried `` `timescale 1ns / 1ps `` since the characteriser first wrote them. Icarus ignores ``specify`` paths unless it is run with ``-gspecify``, in a testbench of any time unit.
     - low
     - The README says that Icarus needs ``-gspecify``. ``tools/setup.sh`` installs Icarus where it is missing.
     - ``verilog_delay_in_1ns_testbench`` and ``verilog_delay_in_1ps_testbench``, which read the delay of ``verilog/aon33__inv_1.v`` back in both testbenches and compare it with its ``specify`` line. On a copy of the model without the ``timescale`` line the 1 ps testbench reads 0.000 ns and fails, and without ``-gspecify`` both read 0.000 ns.
   * - S5
     - Figures in ``doc/header_study.rst``, ``doc/design_review.rst`` and ``doc/characterisation.rst`` named no run, and the largest load was 30 input pins in one file and 40 in another.
     - low
     - Each figure names its deck and command, or says that it is a figure of the plan or its review. ``studies/header/staged_prestudy.sp`` and ``studies/header/switch_leakage.sp`` reproduce the pre-study and leakage figures, and ``studies/characterise/session_trials.sh`` reruns the speed trials, whose times did not reproduce. The switch leakage at ss is 13.1 pA with the project's gmin of 1e-15 S, and the review's 70 pA is the same deck at ngspice's default. The largest load is about 30 pins in both files.
     - The runs named beside each figure.
   * - S6
     - Every ``.ci/run`` left its temporary HOME (97 MB of crates in the review's run) in ``/tmp``. ``studies/qa/audit_time.sh`` with an absolute ``OUT`` gave the deck the path ``$PWD//tmp/...``, and the deck failed.
     - low
     - ``.ci/run`` removes that HOME on exit. ``audit_time.sh`` makes ``OUT`` absolute once and hands it to the deck as it is.
     - ``qa_time_absolute_out``, which runs the script with an absolute ``OUT`` and a stand-in for KLayout that fails unless the layout exists. The removal of the HOME has no test, and a run of ``.ci/run`` leaves no ``home.*`` folder.
   * - S7
     - The README did not say what a user of the views must know, and ``make test`` printed no total.
     - low
     - The README's section on using the views gives the LEF order for OpenROAD, the tracks to make on the kit's hd technology LEF, the cause of Yosys's refusal (ABC takes a Liberty only with three or more cell classes, and aon33 has two), the Icarus flag, and the exit status of the hd and hdll audits. ``make test`` keeps its log in ``build/test.log`` and closes on the count of ``tools/count_tests.sh``.
     - Probes in OpenROAD, Yosys and Icarus on the project's machine, whose results the README gives. No CI test covers the README text. ``.ci/run`` shows the closing count.

Tap spacing across rows and the context measurement
---------------------------------------------------

A measurement of every abutment arrangement of the three cells, made outside the kit, found that ``aon33__tap_1`` broke a relaxed rule on a layer that ``abutment`` did not measure. The plan's third review (findings 23 to 27) had already asked that the context measurement cover every rule layer and that the kit libraries be summarised. Findings 23, 24, 26 and 27 concern the sequential cells' constraint search and the staged switch, which are not built, and stand in the plan until those parts are.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The n-tap of ``aon33__tap_1`` lay 0.15 um under its top edge and 0.15 um inside each side, so two tap cells in mirrored rows sharing VPWR, or side by side in one row, put their n-taps 0.300 um apart, below difftap.3 relaxed (0.325 um; 0.27 um minimum). ``abutment`` measured wells and implants only, so the audit of aon33 was clean.
     - high
     - The tap generator keeps the n-tap half of difftap.3, rounded up to the grid (0.165 um), from each side and from the top edge, so that its top is at 3.905 um, and two taps meet 0.33 um apart. ``abutment`` measures every layer that a single-layer width or spacing row of ``tech/rules.toml`` names. The tap's LEF was rebuilt (its li1 OBS starts 0.01 um lower); its Liberty and Verilog came out unchanged.
     - ``taps_before_the_repair_are_found_side_by_side_and_in_mirrored_rows`` draws the old n-tap from the generator's cell and finds 0.300 in both arrangements. ``repaired_tap_is_clean_beside_and_above_itself`` and ``aon33_cells_have_no_finding``, and ``make audit``, which fails on any aon33 finding. ``signoff`` run with the repaired cell.
   * - 25
     - Context measurement over every offset floods the kit libraries. Poly ends lie 0.105 um from VGND in most hd cells, so across a shared rail two ends are 0.21 um apart, below poly.2 relaxed (0.255 um), in millions of placements (the review counted 4.94 million pair placements at VGND alone).
     - high
     - A summarised library keeps each cell's least clearance for every layer and edge, judges pairs from clearance sums and from the unshadowed reach of a partner's edge shapes, and gives one row for each cell edge, layer and rule, with its worst partner and the count. Bands (wells, implants and npc) stay located in every library, and aon33 keeps every located finding. ``reports/qa_audit.md`` gives the hd and hdll counts by layer and rule and the run time beside the KLayout deck, with the commit of the run.
     - ``poly_ends_across_a_shared_rail_give_one_summarised_row``, ``summed_clearance_one_step_below_the_relaxed_spacing_is_a_row_and_at_it_is_not``, ``worst_partner_is_the_least_clearance_in_either_order`` and ``unshadowed_edge_shapes_are_judged_in_a_summarised_library``. ``qa_clearance_crosscheck``, which measures the hd poly rows at VGND and VPWR again with KLayout and finds all 835 equal. The hd and hdll audits of ``make audit`` and the timing of ``studies/qa/audit_time.sh`` in ``reports/qa_audit.md``.


Redundant contacts and edges at the kit minimum
-----------------------------------------------

``contacts`` and ``minimum_edges`` were added with the lost-cut fault and the second review's case 4. The first audits of hd with ``minimum_edges``, made while the check was written and compared with the KLayout deck, which finds no poly.2 or li.5 error in hd (``studies/qa/audit_time.sh``), showed three faults of the measurement itself. The counts in rows M2 to M4 come from those audits, before each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - case 4
     - ``minimum_edges`` must report every aon33 pair below the relaxed value. A li1 spacing of 0.200 um (li.3, 0.17 minimum, 0.205 relaxed) is legal in both decks and was reported by no check.
     - medium
     - ``minimum_edges`` measures each rule whose relaxed value is above its minimum. aon33 is measured to the relaxed values, and each pair below is a finding.
     - ``li1_spacing_one_step_below_the_relaxed_value_is_found_in_both_orders`` and ``li1_spacing_at_the_relaxed_value_passes_in_both_orders``. ``aon33_cells_have_no_edge_below_the_relaxed_values`` and ``make audit``, which fails on any aon33 finding.
   * - M1
     - One of two cuts of a connection can be lost without LVS seeing it.
     - medium
     - ``contacts`` finds every connection made by one cut that has room for a second at the relaxed values. aon33 has none.
     - The ``lost_cut`` fault of ``signoff run``, which removes one of the two gate cuts of ``aon33__inv_1``, and ``lost_cut_keeps_lvs_clean``, in which ``signoff extract`` still matches the damaged cell. ``aon33_cells_have_no_contacts_finding``.
   * - M2
     - Corner-to-corner pairs were measured across the inside of a step, where the two corners belong to one outline: hd gave 381 poly.2 pairs below the minimum, down to 0.15 um, that the deck does not report.
     - medium
     - A corner-to-corner pair is left out when the line between the corners crosses the layer for a spacing, or leaves it for a width, judged at its middle. This holds for ``abutment`` too.
     - ``corners_of_a_step_are_not_a_spacing_and_of_apart_shapes_are``.
   * - M3
     - The rows that cite Magic's thick-oxide types judged hd's thin-oxide cells: 15,811 diffusion contacts 0.05 um from a gate fell below licon.11 (0.055 um), a value that the kit allows in its thin-oxide standard cells.
     - medium
     - A row of ``tech/rules.toml`` names the part of each layer that it judges (``on``), and the thick-oxide rows judge only shapes over hvi.
     - ``thick_oxide_rows_judge_only_shapes_over_hvi``.
   * - M4
     - li.5, m1.5, via.5a and m2.5 were read as enclosures of two opposite sides. The deck fails a cut only where two edges of the metal that meet at a corner are both too near, which is the same for a rectangle but not for other shapes. hd gave 33 li.5 cuts below the minimum where the deck finds none, as in ``sky130_fd_sc_hd__a2111oi_1``, whose li1 lies 0.075 um left of a cut and 0.065 um above it on two edges that do not meet.
     - low
     - ``sides = "adjacent"`` judges them as the deck does. The generators still draw the larger enclosure on two opposite sides, which meets it.
     - ``enclosure_of_two_sides_that_meet_is_found_and_of_two_opposite_sides_is_not``.

Repairs of the checks and the views
-----------------------------------

A third review of the built slice applied small mutations to the newest product code, damaged copies of the inputs, compared the hd and hdll ``contacts`` and ``minimum_edges`` findings with the geometry, and used the README and the views as a new user would. Every harmful damage was caught, 8 of 9 hd and hdll ``contacts`` findings and 8 of 10 sampled ``minimum_edges`` rows were true, and the README's two commands worked with an empty HOME. The faults below are what it found. The tests of U1 to U9 pass on the code before the repair, because the code was right and only the test was missing, so each change was applied to a copy of the code, one at a time, and its tests failed on every one. The tests of U10 and U11 were run on the code before the repair and failed there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``contacts`` without the width term of its exact-size test judged a 0.175 x 0.17 um mcon for a second cut instead of reporting its size. Only a cut that is too tall was tested.
     - low
     - A test of a cut too wide and of one too tall.
     - ``cut_that_is_not_of_exact_size_is_a_finding``.
   * - U2
     - ``contacts`` without the gate clearance (licon.11) of a diffusion cut found room for a second cut 0.05 um from a gate. hd's findings went from 5 to 13.
     - medium
     - Tests of a source beside a gate that holds a second cut only within licon.11 of it, one that holds it exactly at licon.11 (0.07 um), and one a grid step narrower.
     - ``second_diffusion_cut_within_the_gate_clearance_is_no_room`` and ``second_diffusion_cut_at_the_gate_clearance_is_found``.
   * - U3
     - ``minimum_edges`` with either edge on the diffusion outline, not both, gave an L-shaped gate a difftap.2 width of 0.3 um from the diffusion step to the poly edge.
     - medium
     - A test of the L-shaped gate with the step on either side, in which only the 0.5 um gate width is measured.
     - ``gate_width_from_a_diffusion_step_to_a_poly_edge_is_not_measured``.
   * - U4
     - ``abutment`` without the clamp at 0 of a partner's reach gave a row of -0.05 um for a li1 that crosses the shared edge by 0.15 um (hd's ``probec_p_8`` via row went to -0.125).
     - low
     - A test of two partners that cross by 0.15 and 0.05 um, at the left and at the right edge and with the cells in both orders.
     - ``partner_crossing_past_the_clearance_gives_a_row_of_zero``.
   * - U5
     - ``abutment`` with top and bottom clearances summed in one group gave a 0.2 um poly row for a top edge and a bottom edge, which never meet, and changed 835 hd rows. Summing left and right apart was not tested either.
     - medium
     - Tests that top is summed with top and bottom with bottom, and left with right, each with the cells in both orders.
     - ``clearances_are_summed_top_with_top_and_bottom_with_bottom`` and ``clearances_are_summed_left_with_right``.
   * - U6
     - A corner-to-corner distance rounded to the nearest nanometre instead of down put two li1 squares 0.1697 um apart at the 0.17 um minimum (hd's pairs at the minimum went from 81,563 to 81,388).
     - medium
     - Tests of distances of 0.1697, 0.16985, 0.17 and 0.1703 um towards all four diagonals with the shapes in both orders, in a located and a summarised library.
     - ``corner_to_corner_distance_is_rounded_down`` and ``li1_squares_corner_to_corner_are_classed_by_the_distance_rounded_down``.
   * - U7
     - The characteriser's leakage states could be swapped in the session deck, and ``when "!A"`` of the inverter then carried the leakage of A high. The cross-checks read the committed Liberty, so no test saw it.
     - medium
     - A cross-check runs a session of ``aon33__inv_1`` at tt with the code under test and compares its leakage with A low with a second simulation of the off NMOS alone, within 5%. The leakage with A high is 0.0026 times that of the NMOS, so swapped states fail (``doc/characterisation.rst``, section Cross-checks).
     - ``leakage_of_a_state_matches_its_off_device_alone``.
   * - U8
     - Without its fall term, the characteriser took a negative input charge at the capacitance point as a fall capacitance of 0 with no word.
     - medium
     - Tests of a log with only the rise side negative, only the fall side negative and the fall side at zero, each of which must fail with a sentence.
     - ``negative_input_charge_on_either_edge_at_the_capacitance_point_fails``.
   * - U9
     - A change of the Liberty number precision was seen only by ``signoff``'s ``rebuilt`` check, because the cross-checks read the committed ``lib/``.
     - low
     - A unit test of the number format at the rounding edges and over the magnitudes that the writer meets.
     - ``liberty_numbers_round_at_the_sixth_digit_and_take_an_exponent_outside_a_millionth_to_a_million``.
   * - U10
     - ``contacts`` reported the poly contact of ``sky130_fd_sc_hd__dlygate4sd3_1`` at (0.975, 1.075) um. Its npc runs from y = 0.975 to 1.345 um, and the only place for a second cut, (0.985, 1.450, 1.155, 1.620), lies outside it.
     - medium
     - A second poly cut must lie inside npc by licon.15 relaxed (0.12 um). hd's findings went from 5 to 4 and hdll's stayed at 4 (``reports/qa_audit.md``). ``doc/qa_kit.rst`` says which enclosures and clearances the search keeps and which it does not.
     - ``hd_dlygate_poly_contact_has_no_room_inside_npc``, on the shapes about the contact read from the kit's GDS into ``tests/cases/perimetercheck``, and ``second_poly_cut_inside_npc_is_found``, with npc raised to 1.740 um (one finding) and 1.735 um (none).
   * - U11
     - A library description cut short at its tail printed ``perimetercheck: aon33.toml:156:`` and no reason, and an empty LEF printed ``lef21 cannot parse the statement at "EOF"``. The characteriser's configuration printed the TOML parser's position with no reason.
     - low
     - The TOML readers of the geometry core, perimetercheck and the characteriser say when a file is empty, holds only comments or ends where a value should follow. The LEF reader says when a file is empty, holds only comments or ends before ``END LIBRARY``, and a set of LEF files with no macro fails.
     - ``files_cut_short_fail_with_a_sentence``, ``empty_files_fail_with_a_sentence``, ``description_cut_short_fails_with_a_sentence``, ``empty_description_fails_with_a_sentence``, ``configuration_cut_short_or_empty_fails_with_a_sentence``, ``empty_lef_fails_with_a_sentence``, ``lef_cut_short_fails_with_a_sentence`` and ``lef_without_a_macro_fails``.
   * - U12
     - The QA report divided GNU time's KiB by 1000 and printed MB. Its ratio of wall times on two cores did not say that the KLayout deck runs on one core in its deep mode while the audit uses about 1.7. The audit log printed the ``minimum_edges`` row of its summary three columns to the right.
     - low
     - ``studies/qa/audit_time.sh`` records system time, and the report gives peak memory in MiB, the CPU time of each tool, the cores that each kept busy and the ratios of wall and CPU time. The summary's columns are sized to their longest entry.
     - ``qa_report_time_rows_in_mib``, ``qa_report_deck_time_row_in_mib``, ``qa_report_wall_and_cpu_ratios``, ``qa_report_timing_without_system_time``, ``qa_report_garbled_timing_value``, ``qa_report_no_cpu_time`` and ``summary_columns_line_up_for_any_check_name``.
   * - U13
     - The characteriser printed nothing until all its sessions were done (about 55 s in the review's run), and perimetercheck compiled for about 35 s with nothing printed, where the README warned only of the first compile. The README said that ``make test`` ran the same as ``make`` and then the tests, though it runs the unit and script tests before the audits. The Verilog models' ``specify`` delays are taken at one point of the tables (0.3 ns and 0.01 pF), so the review's chain in Icarus ran 26 to 35% slower than OpenSTA with the same Liberty, and the chain of the test below 51% on its rising output and 38% on its falling one.
     - low
     - The characteriser prints a line as each session ends. The README names the silent compiles, gives the order of ``make test``, and shows OpenSTA's ``write_sdf`` annotated in Icarus with ``$sdf_annotate``, with the flags that Icarus needs.
     - ``each_session_gives_its_line_as_it_ends``, and ``sdf_chain_delay``, which requires the annotated delay of each output edge of an ``inv_1``, ``buf_2``, ``inv_1`` chain to lie within 2 ps of OpenSTA's path delay at tt, with planted SDF edits on both sides of the limit and missing, cut and unreadable inputs (``tests/scripts.sh``). No test covers the README text.
   * - U14
     - Of 330 comment lines in ``crates/*/src``, 271 were ``///`` doc comments, most of them sentences on routine items.
     - low
     - In the files of this repair and in ``crates/perimetercheck/src/checks/``, doc comments stand only for hazards and unusual values, and long functions are split into steps with short labels. The hd and hdll audit outputs were byte-identical before and after the split of ``abutment``, ``minimum_edges``, ``grid``, ``lef`` and the polygon module, and the Liberty and Verilog that ``make library`` writes before and after that of the characteriser.
     - The Rust tests, and the outputs compared with ``cmp``.


The last logic cells of release 1
---------------------------------

``aon33__inv_4`` and ``aon33__conb_1`` were added with their Liberty, Verilog, LEF and the benches ``drive`` and
``tie`` (``doc/datasheet.rst``). The whole ``signoff run`` passed for both cells at the three corners, and
``make audit`` found nothing in either. Adding them showed the two faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``aon33_cells_have_no_finding`` required the audit to see exactly three cells, so it failed once the library held five, although the audit was clean.
     - low
     - The test requires the audit to see as many cells as the generators draw.
     - ``aon33_cells_have_no_finding`` in ``make test``.
   * - L2
     - ABC no longer stops with ``Library with only 2 cell classes``: with ``conb_1`` it reads three classes and stops instead on any two-input function with an assertion in ``giaNf.c``, so the README's account of mapping was wrong.
     - low
     - The README gives the new classes, the assertion, and ``hilomap`` for the tie cell.
     - ``mapping_inverter``, ``mapping_ties`` and ``mapping_two_input_function`` in ``tests/scripts.sh``, with Yosys 0.69.


The single-stage header
-----------------------

``aon33__header_single`` opened release 2 (``doc/header_study.rst``). Drawing it and adding it to the
sign-off configuration showed the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With the header in the library, the abutment array of ``signoff`` placed two tap cells in mirrored rows one cell width apart and 0.48 um apart. The taps' psdm islands met at a point on the shared VGND edge (psdm.1, psdm.2, nsdm.1 and nsdm.2 in the kit's deck), and the hvntm gaps over the two p-taps, offset along the edge, left 0.43 um of hvntm spacing (hvntm.2) and a 0.53 um neck (hvntm.1). Any two taps in mirrored rows at an offset from 0.48 to 1.44 um failed, because the gap and the islands reached the shared edge. The array had not held that arrangement before. These figures are from the ``signoff run`` of the first draw of the header, whose tap fix landed in ad92530.
     - high
     - The hvntm band reaches the nwell edge (1.85 um). The tap cell keeps its own strip of hvntm along VGND, 0.84 um high, under a p-tap raised to 1.065 um, which is one cut high and two wide and keeps difftap.20 (0.915 um) to the PMOS of its neighbours. Its psdm joins that of the PMOS band, and its n-tap island lies between 2.665 and 3.61 um, under a psdm strip along VPWR. The cell is four sites (1.92 um) wide. Only the hvntm notch over the p-tap (1.39 um wide, 1.01 um deep) remains, and it lies away from the edge.
     - ``signoff`` abutment, and the template budget (``budget_one_step_past_each_relaxed_rule_fails``: hvntm.1, difftap.20, difftap.19 and psdm.2, one grid step past each). The QA kit's ``abutment`` does not see shapes that meet at a corner across the shared edge: ``islands_meeting_at_a_corner_across_the_shared_edge`` and ``taps_meeting_at_a_corner_across_the_shared_edge`` are listed misses, and ``plan:qa:abutment_corners`` stands in ``signoff/pending``.
   * - H2
     - The plan sized the switch at 19 fingers (20 if the wiring needs it). Magic extracts 585 ohm for each licon on thick-oxide p-diffusion, and each source and drain column holds four, so the wiring of the 19-finger switch added 38 ohm (9.6 mV). The extracted header dropped 96.25 mV at 0.25 mA at ss, 3.00 V, 100 C with 19 fingers and 91.39 mV with 20, against 90 mV (``studies/header/sizing.sh 19 20 21`` at 20af7c5).
     - high
     - 21 fingers (32.13 um), 86.96 mV extracted and 78.21 mV for the devices alone in the same run. The cell is 37 sites (17.76 um) wide. The staged header takes the same width.
     - the binding row ``header_drop`` of the wake testbench at every corner, and ``sizing.sh``.
   * - H3
     - The QA kit judged pins only on layers with tracks, so the VVPWR straps on met2 were never judged, and on a pin layer a supply pin had to be centred on a row edge, which a switched supply never is.
     - medium
     - A layer of the library description may be marked ``virtual_supply``. A supply pin on it must lie on a track of its direction and must not be centred on a row edge. aon33's met2 has its tracks and the mark.
     - ``virtual_supply_strap_off_its_track_is_found``, ``virtual_supply_strap_a_whole_pitch_along_stays_on_track``, ``virtual_supply_strap_on_a_rail_is_found`` and ``virtual_supply_layer_without_tracks_fails``.
   * - H4
     - The LEF writer gave every power and ground pin ``SHAPE ABUTMENT``, which marks a rail, so VVPWR would have been taken for one. The GDS writer labelled only the first shape of a pin, so the QA kit's ``lef`` found nine of the ten VVPWR straps of the 19-finger draw outside labelled metal.
     - low
     - ``SHAPE ABUTMENT`` stands only on a power or ground pin whose every rectangle is centred on a row edge. Every pin shape carries its label.
     - ``only_rails_abut_in_lef``, and ``aon33_cells_have_no_finding`` with the header drawn.
