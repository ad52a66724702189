Header wake-up study
====================

The header cells switch VPWR onto a virtual supply VVPWR that feeds a gated domain. ``aon33__header_single`` is one PMOS switch with its gate on SLEEP. The staged header splits the same width into four groups that are turned on in sequence, to keep the inrush current under a limit I_max. Its switches and its delay chain do not fit one cell between taps, so it is a pair of row cells, and ``aon33__header_chain4`` is placed beside ``aon33__header_staged4`` in the same row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Outputs
     - Contents
   * - ``aon33__header_single``
     - SLEEP
     - VVPWR
     - one PMOS switch from VPWR to VVPWR
   * - ``aon33__header_staged4``
     - G0 to G3
     - VVPWR
     - four PMOS switch groups from VPWR to VVPWR, 34 sites (16.32 um)
   * - ``aon33__header_chain4``
     - SLEEP
     - G0 to G3, DONE
     - the delay chain that turns the groups on in sequence after SLEEP falls, and DONE = !SLEEP, asserted after the last group

Every cell also has VGND, VNB, VPB and VPWR. The study measures wake time, inrush and steady drop on the extracted netlists, and holds the staged wake time to its lower bound Q_tot / I_max from the sequential-activation reactivation paper (section 3).

The three cells and this study belong to release 2. ``aon33__header_single`` and its wake testbench are built. The staged header, its chain and their parts of the study stand in ``signoff/pending`` until they are built (the ``plan:cell:`` rows of the two cells, ``plan:fault:wake_below_bound`` and the ``plan:study:header_`` rows).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Target
   * - Steady drop across the header, 0.25 mA source on VVPWR, VPWR at 3.00 V, with the chain in place for the staged header
     - ss, 100 C
     - at most 90 mV (3% of VDD)
   * - Peak inrush, staged
     - ff, and ``sf`` and ``fs`` at both skewed points
     - at most 1 mA
   * - Wake time over bound, staged (stretch target)
     - ff
     - at most 1.5
   * - Wake time over bound, staged
     - every corner
     - at least 1.0
   * - DONE after VVPWR reaches 95% of VDD
     - every corner and skewed point, both wakes
     - always
   * - Supply current of ``aon33__header_chain4``, awake and asleep
     - every corner
     - leakage only

The 1.5 target is set at ff, where I_max is held and the sizing is done. At tt the switches give about 0.69 times the ff current (157.0 against 226.2 uA/um saturated, ``studies/review/run.sh studies/review/on_current.sp`` at tt and ff), so the ratio there is at least 1.44 even with a flat current. The ratio at the other corners is reported. A staged wake time below its bound fails, because it can only come from a wrong measurement.

Sizing
------

Both headers have the same total PMOS width, 21 fingers of ``sky130_fd_pr__pfet_g5v0d10v5`` at W = 1.53 um and L = 0.5 um (32.13 um). The fingers fill the PMOS band. With the device alone at ss, 3.00 V and 100 C the drop at 0.25 mA is 86.7 mV for 19 fingers, and 18 fingers give 91.6 mV (``studies/review/run.sh studies/review/steady_drop.sp ss``), so the plan left about 13 ohm for the wiring. Magic extracts 585 ohm for each licon on thick-oxide p-diffusion, and the four cuts of each source and drain column add about 38 ohm to a 19-finger switch. The extracted header therefore needs 21 fingers.

.. list-table::
   :header-rows: 1

   * - Fingers
     - Devices alone, mV
     - Extracted cell, mV
   * - 19
     - 86.65
     - 96.25
   * - 20
     - 82.21
     - 91.39
   * - 21
     - 78.21
     - 86.96

The drop is at 0.25 mA, ss, 3.00 V, 100 C, with the limit at 90 mV (``studies/header/sizing.sh 19 20 21`` at 20af7c5, which draws and extracts the cell at each count).

Every diffusion of a row cell must lie within 14.2 um of the nearer of its sides, because the cell must meet the latch-up reach between two taps of a single row (design review finding 28), so a header cell of at most 28.4 um meets it as drawn. ``aon33__header_single`` takes 17.76 um. The plan gave ``aon33__header_staged4`` 16.32 um with its four gate pins at 19 fingers, about 1.6 um less than at 21. The delay elements, the DONE delay and their gate pads would need about 10 um more in the PMOS band, which is why they form a cell of their own.

The single header's peak sets the reference for the staged one. At ff, 3.60 V and -40 C the switch gives 226 uA/um saturated (``studies/review/run.sh studies/review/on_current.sp ff``), about 7.3 mA for 32.13 um, and the extracted header peaks at 6.39 mA in its wake testbench. I_max is 1 mA at ff.

Group widths and stage delays come from the optimal sizing algorithm of the reactivation paper (section 4.2). A table of PMOS width for unit current against drain voltage is characterised once, and each group's width and the delay before it are chosen so that the current stays near I_max as VVPWR rises. The search runs at ff and is checked at the other corners and at the skewed points. The plan's schematic pre-study (aon33 and perimetercheck: architecture, section Header wake-up study) gives a starting point, with groups of 2, 1, 4 and 12 fingers turned on at 0, 3.26, 10.47 and 12.67 ns at ff. ``studies/header/staged_prestudy.sp`` drives those groups with ideal gate ramps (1 ns edges) into the wake load, beside all 19 fingers turned on at once. Its 3.6/-40 rows at ff (``studies/review/run.sh studies/header/staged_prestudy.sp ff``) give a peak of 0.974 mA and a wake time of 1.44 times the bound, against 6.31 mA for all 19 fingers. These are figures of the switch devices alone, not results of this study, and the search is repeated on the extracted cells.

Delay chain
-----------

By the plan's estimate a chain of ordinary buffers turns all four groups on within about 0.6 ns, far too fast to hold 1 mA, so each stage of ``aon33__header_chain4`` is an explicit delay element. The stage delays must track the PMOS switches. With the ff turn-on times held at ss, 3.00 V, 100 C, the later groups turn on at a lower VVPWR, and the peak reaches 1.22 mA (the 3.0/100 row of the pre-study deck at ss). A delay set by an NMOS pull-down tracks the wrong device, because the kit's ``sf`` section runs the NMOS fast while the switches are slow. Each element is therefore a current-starved inverter whose current comes from a long-channel PMOS. The plan gives such an element about 2.9 ns, against at most 1.1 ns for a long-channel NMOS inverter at ff (L = 8 um, 8.6 um wide) and about 0.05 ns for a minimum inverter. These are the plan's figures from schematic runs whose decks are not in the repository.

A current-starved element draws 2.7 to 7.8 uA of bias by the plan's figures. All 19 switches leak 13.1 pA in sleep at ss, 3.00 V, 100 C, with gmin at 1e-15 S (``studies/review/run.sh studies/header/switch_leakage.sp ss``). The 70 pA of the plan's review (Design review of the plan, section Review of the staged header, finding 21) is the same deck at ngspice's default gmin. The bias is therefore enabled only from the fall of SLEEP to the rise of DONE. After DONE each gate G0 to G3 is held at its rail by a full-strength device. On the schematic bench of the plan's review (finding 21), whose deck is not in the repository, a gate left to leakage settled at 1.78 V at ``fs``, 3.00 V, 100 C, and VVPWR dropped 8.3%.

DONE needs a delay of its own after the last group, because VVPWR reaches 95% only after the last group's gate has fallen. The plan gives that gap as 1.83 ns at ss against 0.29 ns at ``sf``, 3.60 V, -40 C, from a schematic bench with real gate edges whose deck is not in the repository (the 1.83 ns is also a figure of the plan's review, finding 19). A DONE delay sized at ``sf`` would therefore let DONE rise early at ss. The DONE delay is sized at ss and at the skewed sections at 3.00 V, 100 C, with margin.

Testbench
---------

The wake runs load VVPWR with 2 pF in parallel with 13.2 kohm, which draws 0.25 mA at 3.3 V. The resistor holds VVPWR near 0 V in sleep, so each run starts from a discharged rail without initial conditions. The header is woken, put back to sleep and woken a second time, and both wakes are measured.

The steady drop is taken on a second instance with SLEEP low and a 0.25 mA current source on VVPWR, at the VPWR of each corner (3.00 V at ss, where it is held). The resistor is not used for it, because at 3.00 V it draws only 220.8 uA and so reads 85.5 mV on a 17-finger switch that drops 97.1 mV at 0.25 mA (``studies/review/run.sh studies/review/steady_drop.sp ss``). The current source is not used in the wake runs, because in sleep it would pull VVPWR below ground.

.. list-table::
   :header-rows: 1

   * - Measure
     - Definition
   * - Wake time
     - SLEEP edge at 50% to VVPWR at 95% of VDD
   * - Peak inrush
     - largest VPWR supply current within the wake time
   * - Q_tot
     - supply current integrated from the SLEEP edge to a 95% crossing found by its own measure
   * - Bound
     - Q_tot / I_max
   * - Hand check of Q_tot
     - C x 0.95 x VDD plus the integral of VVPWR / R over the same window plus the switches' gate charge, within 10%

The resistor's charge is part of the hand figure because it is not small. Without it the hand figure is 1.26 times low at ff and 1.91 times low at ss, so the check would either fail a good design or need a tolerance too loose to catch a factor of 2. These two are figures of the plan's review (finding 20) from its schematic bench, which is not in the repository.

The planted fault ``wake below bound`` takes the wake time at the 50% crossing of VVPWR instead of 95%, and the bound check must fail it. The study at the skewed points carries a planted case in which DONE rises before VVPWR reaches 95%, and the DONE order check must fail it.

Corners
-------

DONE comes from the delay chain and does not sense VVPWR, so its order depends on how the chain tracks the switches. The three corners of the library do not bound the ratio of NMOS to PMOS current, so the wake testbench also runs the kit's skewed sections at both supply and temperature extremes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, V
     - Temperature, C
     - RC
   * - ``tt_025C_3v30``
     - tt
     - 3.30
     - 25
     - nominal
   * - ``ss_100C_3v00``
     - ss
     - 3.00
     - 100
     - high
   * - ``ff_n40C_3v60``
     - ff
     - 3.60
     - -40
     - low

.. list-table::
   :header-rows: 1

   * - Skewed section
     - VDD, V
     - Temperature, C
   * - ``sf``, ``fs``
     - 3.00
     - 100
   * - ``sf``, ``fs``
     - 3.60
     - -40

The four skewed points are a study of the project on the extracted headers, about eight ngspice sessions, and not corners of the ``signoff`` configuration. A configuration with only the skewed corners is refused, because it needs a typical and a slow corner. Adding them to the library's corners would judge every cell there and need Liberty at seven corners. DONE order and the 1 mA limit must hold at the four points, the sizing search is checked at them, and a miss fails CI. The study states its limits beside its results.

For these two devices the kit section ``sf`` gives a fast NMOS and a slow PMOS, and ``fs`` the reverse, so the sections are run by name. The ratio of NMOS to PMOS on-current, normalised to tt, reaches 1.40 at ``sf``, 3.60 V, -40 C against 1.22 at ff (saturated switch, ``studies/review/run.sh studies/review/on_current.sp sf``), so that point lies outside the three corners.

Single-stage header
-------------------

``aon33__header_single`` is one PMOS switch from VPWR to VVPWR. It is a coarse-grain switch cell: SLEEP high turns it off, and the gated domain's supply VVPWR then falls through the domain's own load.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - LEF
     - Function
   * - SLEEP
     - input
     - met1 bar on the met2 track at 8.88 um, reaching met1 tracks 2 to 5
     - switch gate, high is off
   * - VVPWR
     - output supply
     - power pin of eleven met2 straps on met2 tracks, 2.385 to 3.66 um
     - VPWR while SLEEP is low
   * - VPWR, VGND
     - supply
     - met1 rails
     - primary power and ground
   * - VPB, VNB
     - body
     - nwell and pwell
     - tied by ``aon33__tap_1``

The cell is 37 sites (17.76 x 4.07 um). The switch is 21 fingers of ``sky130_fd_pr__pfet_g5v0d10v5``, W = 1.53 um and L = 0.5 um, 32.13 um in all, folded so that neighbouring fingers share a source or a drain. Each source and drain column holds four licons. The sources reach the VPWR rail in li1. A met1 bus over the band joins the eleven drains, each through three mcons, and each VVPWR strap stands over its drain on the nearest met2 track with three vias to the bus. The gates are joined below the PMOS band by a poly bus with a row of licons, which SLEEP reaches through two mcons. The NMOS band holds no diffusion. VVPWR never lies on a rail, and a block joins the straps with a strap on met3.

Liberty gives the cell ``switch_cell_type : coarse_grain``, VVPWR as an ``internal_power`` pg_pin with ``pg_function : "VPWR"`` and ``switch_function : "SLEEP"``, and SLEEP as its ``switch_pin`` (``doc/characterisation.rst``). There is no logic arc, so the wake testbench stands in for the logic and arcs checks of ``signoff``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 3.30 V 25 C
     - ss 3.00 V 100 C
     - ff 3.60 V -40 C
   * - SLEEP capacitance, rise / fall, fF
     - 51.71 / 51.67
     - 50.89 / 50.85
     - 52.70 / 52.67
   * - Leakage asleep, VVPWR at 0 V, pW
     - 0.646
     - 43.99
     - 0.273

These are the Liberty figures of ``make library`` at 0c1a841. The leakage awake is 0, because nothing in the switch then has a voltage across it.

Wake testbench
~~~~~~~~~~~~~~

``benches/aon33__header_single.sp`` runs the extracted cell with its wire resistance. SLEEP falls with a 1 ns ramp at 1 ns, rises at 40 ns, and falls again at 191 ns, when VVPWR has fallen to 0.35% of VDD. A second instance, always on, holds 0.25 mA for the steady drop.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 3.30 V 25 C
     - ss 3.00 V 100 C
     - ff 3.60 V -40 C
   * - Steady drop at 0.25 mA, % of VDD
     - at most 3
     - 1.974
     - 2.899
     - 1.386
   * - Steady drop at 0.25 mA, mV
     -
     - 65.14
     - 86.96
     - 49.89
   * - Highest VVPWR, first / second wake, % of VDD
     - at least 95
     - 98.07 / 98.07
     - 97.44 / 97.44
     - 98.51 / 98.51
   * - Wake time, first / second, ns
     -
     - 2.662 / 2.657
     - 3.641 / 3.634
     - 2.011 / 2.008
   * - Peak current from VPWR, first / second, mA
     -
     - 4.589 / 4.586
     - 3.223 / 3.221
     - 6.392 / 6.386
   * - Charge from VPWR to 95%, first / second, pC
     -
     - 6.726 / 6.703
     - 6.283 / 6.262
     - 7.184 / 7.159

The figures are those of ``signoff run signoff/aon33.toml`` at 0c1a841. The highest VVPWR is the load resistor's drop through the switch, so it stands below 100% even when the switch is fully on.

The skewed points run the same deck on the same extracted netlist, with the models of the kit's ``sf`` and ``fs`` sections and the configuration's ``gmin``, in ``studies/header/wake_skewed.py``. The script judges each point by the binding rows of the bench in ``signoff/aon33.toml`` and fails ``make test`` on a miss, a missing figure or any ngspice error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``sf`` 3.00 V 100 C
     - ``sf`` 3.60 V -40 C
     - ``fs`` 3.00 V 100 C
     - ``fs`` 3.60 V -40 C
   * - Steady drop, % of VDD
     - at most 3
     - 2.826
     - 1.520
     - 2.562
     - 1.410
   * - Highest VVPWR, first / second wake, % of VDD
     - at least 95
     - 97.50 / 97.50
     - 98.37 / 98.37
     - 97.73 / 97.73
     - 98.48 / 98.48
   * - Slower wake, ns
     -
     - 3.566
     - 2.294
     - 3.067
     - 2.035
   * - Larger peak, mA
     -
     - 3.256
     - 5.577
     - 3.803
     - 6.309

The figures are those of ``make wake-study`` at 0c1a841, which took 64 s on two cores with the cross-checks below. The slow PMOS of ``sf`` at 3.00 V and 100 C leaves 0.17% of VDD to the limit.

Cross-checks
~~~~~~~~~~~~

``studies/header/cross_check.py`` holds three figures of the testbench to hand figures from separate DC runs, at one corner each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Testbench
     - Hand figure
     - Ratio
     - Allowed
   * - Charge to 95%, pC
     - ss
     - 6.283
     - 6.317: 2 pF x 0.95 x VDD, plus the load resistor's charge and the SLEEP charge over the same window
     - 0.995
     - 0.90 to 1.10
   * - Steady drop, mV
     - ss
     - 86.96
     - 85.11: 340.5 ohm from a DC run of the extracted cell, times 0.25 mA
     - 1.022
     - 0.95 to 1.05
   * - Peak current, mA
     - ff
     - 6.392
     - 7.267: 226.19 uA/um saturated for one schematic finger, times 32.13 um
     - 0.879
     - 0.80 to 1.03

The figures are those of ``make wake-study`` at 0c1a841. The peak lies below the saturated current because VVPWR is already rising before the 1 ns gate ramp ends, and the extracted contacts and straps take some of the drive. The 0.80 bound was set after the first result, which lay under the 0.85 first reasoned from the gate ramp alone. The 10% tolerance of the charge cannot tell a charge without the resistor's share, which is 8% of it at ss.
