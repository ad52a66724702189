Header wake-up study
====================

The header cells switch VPWR onto a virtual supply VVPWR that feeds a gated domain. ``aon33__header_single`` is one PMOS switch with its gate on SLEEP. ``aon33__header_staged4`` splits the same width into four groups that are turned on in sequence by a chain of delay elements from SLEEP, to keep the inrush current under a limit I_max, and asserts DONE after the last group. The study measures wake time, inrush and steady drop on the extracted netlists, and holds the staged wake time to its lower bound Q_tot / I_max from the sequential-activation reactivation paper (section 3).

The headers and this study are not built yet. They belong to release 2 and stand in ``signoff/pending`` until then.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Target
   * - Steady drop across the header, 0.25 mA source on VVPWR, VPWR at 3.00 V
     - ss, 100 C
     - at most 90 mV (3% of VDD)
   * - Peak inrush, staged
     - ff, and sf and fs at both extremes
     - at most 1 mA
   * - Wake time over bound, staged
     - tt
     - at most 1.5
   * - Wake time over bound, staged
     - every corner point
     - at least 1.0
   * - DONE after VVPWR reaches 95% of VDD
     - every corner point, both wakes
     - always

A staged wake time below its bound fails, because it can only come from a wrong measurement.

Sizing
------

Both headers have the same total PMOS width, 19 fingers of ``sky130_fd_pr__pfet_g5v0d10v5`` at W = 1.53 um and L = 0.5 um (29.07 um). The fingers fill the PMOS band. With the device alone at ss, 3.00 V and 100 C the drop at 0.25 mA is 86.7 mV, and 18 fingers give 91.6 mV (``studies/review/run.sh studies/review/steady_drop.sp ss``). That leaves about 13 ohm for the met2 straps and doubled via stacks. If the extracted drop exceeds 90 mV, the headers go to 20 fingers (82.2 mV for the device alone). Each header must still fit the 23 um between taps.

The single header's peak sets the reference for the staged one. At ff, 3.60 V and -40 C the switch gives 226 uA/um saturated (``studies/review/run.sh studies/review/on_current.sp ff``), about 6.6 mA for 29.07 um. I_max is 1 mA at ff.

Each stage of the staged header is a long-channel inverter pair that drives its group's gate, and a buffer chain is not used because it turns every group on within about 0.6 ns. The pull-downs are ``sky130_fd_pr__nfet_g5v0d10v5`` devices with a channel of several um (the single-device runs used L = 4 um) and are placed in the free NMOS band under the switch fingers. Group widths and stage delays come from the optimal sizing algorithm of the reactivation paper (section 4.2). A table of PMOS width for unit current against drain voltage is characterised once, and each group's width and the delay before it are chosen so that the current stays near I_max as VVPWR rises. The search runs at ff and is checked at every other corner point.

Testbench
---------

The wake runs load VVPWR with 2 pF in parallel with 13.2 kohm, which draws 0.25 mA at 3.3 V. The resistor holds VVPWR near 0 V in sleep, so each run starts from a discharged rail without initial conditions. The header is woken, put back to sleep and woken a second time, and both wakes are measured.

The steady drop is a separate operating point with SLEEP low and a 0.25 mA current source on VVPWR, at VPWR = 3.00 V. The resistor is not used for it, because at 3.00 V it draws only 220.8 uA and so reads 85.5 mV on a 17-finger switch that drops 97.1 mV at 0.25 mA. The current source is not used in the wake runs, because in sleep it would pull VVPWR below ground.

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
     - C x 0.95 x VDD plus the chain's gate charge

The planted fault ``wake below bound`` takes the wake time at the 50% crossing of VVPWR instead of 95%, and the bound check must fail it.

Corners
-------

DONE comes from the delay chain and does not sense VVPWR, so its order depends on how the long-channel NMOS tracks the PMOS switch. The plan's three corners do not bound that ratio, so the wake testbench also runs the kit's skewed corners at both supply and temperature extremes.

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
   * - ``sf_100C_3v00``, ``fs_100C_3v00``
     - sf, fs
     - 3.00
     - 100
     - high
   * - ``sf_n40C_3v60``, ``fs_n40C_3v60``
     - sf, fs
     - 3.60
     - -40
     - low

For these two devices the kit section ``sf`` gives a fast NMOS and a slow PMOS, and ``fs`` the reverse, so the sections are run by name. The ratio of NMOS to PMOS on-current, normalised to tt, reaches 1.40 at ``sf`` 3.60 V -40 C against 1.22 at ff (saturated switch, ``studies/review/run.sh studies/review/on_current.sp sf``), so ``sf_n40C_3v60`` is the corner at which DONE is most likely to come early.
