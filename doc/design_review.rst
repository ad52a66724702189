Design review
=============

aon33 is a 3.3 V library of always-on cells drawn with the thick-oxide devices. The thirteen findings of the plan's first review were fixed in the plan before design work started. A second review filed four cases against the plan, and all four hold. Cases 1 and 3 were checked with single-device ngspice runs (``reports/review_cases.md``). Cases 2 and 4 were judged by reasoning, because their parts are not built yet.

The first slice of release 1 contains the template, the rules table, the geometry core and the cells ``aon33__inv_1``, ``aon33__buf_2`` and ``aon33__tap_1``. Every row whose covering test belongs to a part that is not built yet stands in ``signoff/pending`` until that part is built.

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
     - Each header drives its own 2 pF and 0.25 mA share at no more than 3% drop at ss. Taps are placed at most 25 um apart and no row cell is wider than 23 um.
     - ``signoff`` drc of both headers placed between taps, and ``signoff`` routed on the wake controller. Headers are release 2 and the block release 3, and both stand in ``signoff/pending`` until then.
   * - 2
     - A chain of ordinary buffers turns all four groups of the staged header on within about 0.6 ns, so the peak at ff is about 9.5 times I_max.
     - high
     - Each stage is a long-channel delay element, and the stage delays are part of the sizing search at ff, which is checked at every other corner.
     - Wake testbench rows for peak inrush and wake time over bound. Release 2, in ``signoff/pending`` until then.
   * - 3
     - Q_tot was integrated over the wake-time window, so the wake time can never fall below Q_tot / I_max while the peak stays under I_max. A wake time taken at 50% passes and the planted fault is never caught.
     - high
     - Q_tot is integrated to a 95% crossing found by its own measure and compared with the hand calculation C x 0.95 x VDD plus the gate charge of the chain. The planted fault changes only the wake-time threshold.
     - ``[[fault]]`` wake below bound, and a unit test of the bound with the wake time on either side of it. Release 2, in ``signoff/pending`` until then.
   * - 4
     - No hvntm was drawn, although every thick-oxide NMOS needs it at 0.185 enclosure. Magic ignores hvntm when it reads GDS and the KLayout deck checks it only where it is drawn, so the flow passes without it.
     - high
     - hvntm is a template band from y = 0 to 1.665 in every logic cell. The tap cell draws none (own finding B), and its p-tap is placed at least 0.225 above VGND.
     - Rust tests in the geometry crate: ``hvntm_encloses_thick_oxide_nmos`` on every generated cell, ``hvntm_one_grid_step_short_fails`` against the relaxed enclosure of 0.225 um, and ``missing_hvntm_layer_fails``. ``signoff`` drc. ``abutment`` on hvntm is part of the QA kit (release 1, not built yet, in ``signoff/pending``).
   * - 5
     - Constraint tables at 7 x 7 with a 10-step bisection at three corners take about 32,000 transients, about 70 minutes on two cores, with 7 s of model loading in every ngspice session.
     - high
     - Constraint tables are 3 x 3 with a 6-step bisection seeded from the neighbouring point, and one session runs each cell and corner.
     - The ``signoff run`` time measured on two cores in ``doc/signoff_time.rst``, repeated at every release.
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
     - ``[[fault]]`` pin off track, moved by 0.1 um. QA kit, release 1, not built yet, in ``signoff/pending``.
   * - 10
     - With SLEEP high and only a capacitor on VVPWR, the operating point puts VVPWR at VDD through the off header, so the 95% crossing never happens.
     - medium
     - The load is 2 pF in parallel with 13.2 kohm, which holds VVPWR near 0 V in sleep. A second wake after re-entering sleep is simulated too.
     - Wake testbench, both wakes, at every corner. Release 2, in ``signoff/pending`` until then.
   * - 11
     - The tap cell's implant islands reach the row edges, so a check that demands equal top and bottom profiles reports every tap against its mirrored neighbour.
     - medium
     - ``abutment`` reports a jog or notch in the merged layer below its relaxed spacing or width, not any difference of profiles.
     - ``[[fault]]`` nwell step, and planted cases of a legal tap junction and an illegal notch. QA kit, release 1, not built yet, in ``signoff/pending``.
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
     - tau is fitted on the extracted first flip-flop of each synchroniser with RESET_B high at every corner, and ``dfxtp_1`` is reported beside it.
     - Synchroniser study. Release 3, in ``signoff/pending`` until then (``review:case2``).
   * - 3
     - The chain speed is set by long-channel NMOS and the charge of VVPWR by the PMOS switches, and no skewed corner is run. The kit's ``sf`` corner at 3.60 V and -40 C moves the NMOS to PMOS current ratio 1.40 times from tt, against 1.22 at ff, so DONE can come early there.
     - high
     - The wake testbench also runs the kit's ``sf`` and ``fs`` corners at 3.00 V, 100 C and 3.60 V, -40 C. DONE order and the 1 mA limit must hold there, and the sizing search is checked at them.
     - Wake testbench at seven corner points. Release 2, in ``signoff/pending`` until then (``review:case3``).
   * - 4
     - ``minimum_edges`` reports only pairs at the kit minimum or below it, so a li1 spacing of 0.175 against a relaxed 0.205 passes, and nothing else in the flow catches it.
     - medium
     - For aon33 every pair below the rule's relaxed value is a finding. hd and hdll keep the count at exactly the kit minimum.
     - Planted li1 spacing of 0.200 in ``tests/cases/``, which must be reported, beside one at 0.205, which must not. QA kit, release 1, not built yet, in ``signoff/pending`` (``review:case4``).

Own findings
------------

These came up while the first slice was drawn and signed off.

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
     - ``signoff`` drc and abutment of ``aon33__tap_1``. The ``abutment`` check of the QA kit will judge the notch (release 1, not built yet).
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
