Characterisation
================

The characteriser (``crates/characterise``, command ``aon33-characterise``) writes the timing and power views
of the library. It simulates the netlist that ``signoff extract`` writes for each cell (``build/extracted``),
with the kit's combined models (``libs.tech/combined/sky130.lib.spice``) at the section of each corner. The
corners are read from ``signoff/aon33.limits.toml``, so the Liberty and the sign-off configuration cannot
name different corners. The cells, their functions, the index and the measurement settings are in
``tech/characterise.toml``.

``make library`` runs the extraction and the characteriser and writes ``build/lib/aon33__CORNER.lib`` and
``build/verilog/CELL.v``. ``make library-update`` copies them into ``lib/`` and ``verilog/``, which
``signoff`` holds to the rebuilt files. Both are generated files, and each says so in its first line.

Sessions
--------

Loading the models takes several seconds of every ngspice session, so each cell and corner is one session.
Control loops in the session sweep every arc, side state and grid point, one transient a grid point, and
then hold every input state for an operating point. Each session runs on one thread in its own folder
(``build/characterise/CELL/CORNER``), and a pool with one worker for each core that the process may use
(``nproc``) runs the sessions side by side.
The characteriser prints a line with the cell, corner and run time of each session as it ends (with
``failed`` after a session that fails), and writes the same lines in corner order to
``build/characterise/summary.txt``.

A grid point is one transient. The input is a straight ramp from rail to rail over the input transition
divided by 0.6, so that its 20% to 80% time equals the index value. The input rises 1 ns into the run,
is held, and falls. The hold is 2 ns plus twice the ramp plus 100 ns for each pF of load. The time step is
at most a tenth of the ramp and never more than 5 ps. A 50 ps ceiling gave output slews up to 70% high
for slow inputs into small loads, where the output edge is much faster than the input, and ``signoff``
arcs caught it.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50% of VDD to output at 50%
   * - transition
     - output from 20% to 80% of VDD (rising) or 80% to 20% (falling)
   * - pin capacitance
     - charge drawn from the input source over each half, divided by VDD, at input transition 0.3 ns and
       the smallest load; ``capacitance`` is the mean of rise and fall
   * - internal energy
     - charge from VPWR (with VPB) over each half times VDD, less the leakage of the state that the half
       ends in, less the load's C x VDD^2 on the half where the output rises
   * - leakage
     - VDD times the supply current at an operating point of each input state; ``cell_leakage_power`` is
       the mean of the states

Where a side input can hold more than one state that lets an input move the output, every such state is
simulated, and each table takes the largest value of the states at every point.

The characteriser fails, and writes no Liberty, when ngspice exits with an error or prints an error line,
when a row of the session is missing, repeated, unreadable or off the index, when an output ends either
half more than 1% of VDD from its rail, when a delay falls as the load grows, when an input draws charge
of the wrong sign, and when a supply takes in current at rest.

Index
-----

The tables are 7 x 7. The input transitions run from a strong driver's edge to the slowest edge of a
weak cell at its largest load, and the loads from a lone pin to about 30 input pins. Pin A has 4.95 fF in
``aon33__inv_1`` and 4.83 fF in ``aon33__buf_2`` in ``lib/aon33__tt_025C_3v30.lib``, so the largest load
of 0.15 pF is 30.3 or 31.1 such pins. The steps grow by about 2.5 times, so the tables have their closest points at the
small end, where they bend.

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input transition, ns
     - 0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0
   * - load, pF
     - 0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15

``max_capacitance`` of an output is the largest load and ``max_transition`` of an input is the largest
input transition. The ``specify`` delays of the Verilog models are the typical tables at 0.3 ns and
0.01 pF.

Cells with no logic
-------------------

``aon33__tap_1`` has no signal pin. The characteriser writes its area, supply pins and leakage, and
``signoff`` runs the bench ``benches/aon33__tap_1.sp`` in place of the logic and arcs checks. The bench
ramps VPWR from 0 to VDD and reports the current between the rails at rest (at most 1 pA) and the
capacitance between them.

``aon33__conb_1`` has two outputs of constant function (HI is "1" and LO is "0") and no input. The
characteriser writes its area, pins and the leakage of its one state, and no arc. ``signoff`` logic holds each
output within 10% of its rail, and the bench ``benches/aon33__conb_1.sp`` holds them within 1% after power-up
(``doc/datasheet.rst``).

Power switches
--------------

``aon33__header_single`` is one PMOS switch of 21 fingers from VPWR to VVPWR, the virtual supply of a gated
domain, with its gate on SLEEP. Its entry in ``tech/characterise.toml`` names the switched pin and Liberty's
``switch_function``, the condition under which the switch is off.

.. code-block:: toml

   switch = { pin = "VVPWR", function = "SLEEP" }

The switched pin is a supply of the cell and not an input. The characteriser refuses a switch pin that the
netlist lacks or that ``[pg_pin]`` already names, a function that names a pin other than an input of the cell,
a function that no input moves or that leaves an input out, and a switch cell with a logic output. Like every
cell without a logic output, the entry needs a ``reason``.

The Liberty of a switch cell carries these attributes beside the area, the leakage and the four supply pins of
every cell.

.. list-table::
   :header-rows: 1

   * - group
     - attributes
   * - ``cell``
     - ``switch_cell_type : coarse_grain``
   * - ``pg_pin ("VVPWR")``
     - ``pg_type : internal_power``, ``voltage_name : "VVPWR"``, ``direction : output``, ``pg_function : "VPWR"``,
       ``switch_function : "SLEEP"``
   * - ``pin ("SLEEP")``
     - ``direction : input``, ``switch_pin : true``, the capacitances, ``max_transition``, and VPWR and VGND as
       related pins
   * - ``library``
     - ``voltage_map ("VVPWR", VDD)``

OpenSTA 3.1.0 and Yosys 0.69 read the library without a warning with or without the voltage map of VVPWR.
``signoff`` liberty takes a port that is no Liberty pin as a supply only through the voltage map of its
``voltage_name``, and without it fails the cell with "the port VVPWR is not in Liberty".

The Verilog model has SLEEP as an input and every supply, VVPWR among them, as an inout. Its body is
``assign VVPWR = SLEEP ? 1'bz : VPWR;`` with no ``specify`` block, so VVPWR floats while SLEEP is high and
follows VPWR while it is low. ``signoff`` runs a bench in place of the logic and arcs of the cell.

The session of a switch cell holds the switched pin with a source of its own. It runs one transient for each
switch input and one operating point for each input state.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - SLEEP capacitance
     - charge drawn from the SLEEP source while it rises and while it falls, divided by VDD, at input
       transition 0.3 ns, with VPWR and VVPWR held at VDD
   * - leakage when SLEEP (asleep)
     - VDD times the current from VPWR (with VPB) at an operating point with SLEEP at VDD and VVPWR held at 0 V,
       the domain discharged
   * - leakage when !SLEEP (awake)
     - the same with SLEEP at 0 V and VVPWR held at VDD
   * - ``cell_leakage_power``
     - the mean of the two states

In the awake state no channel or junction of the switch has a voltage across it, so the model gives no
current and the session gives the rounding residue of the currents through the extracted straps. The
extraction carries resistors of 0.13 to 0.16 ohm between VPWR and VVPWR and their pins, and one unit of double
precision at VDD in such a resistor is about 5 fA. The awake supply current came out at -2.9, +4.7 and -0.8 fA
at tt, ss and ff. A current into the supply fails every other state, so a current of a switch that is on is
taken as no leakage when it lies within ``switch_on_residue_fa`` (20 fA) of zero. A larger current of either
sign is reckoned as in every other state. The same residue lies on the asleep figures, about 2.5% of the one at
tt and 7% of the one at ff.

``make library`` at commit 17deb7e wrote these figures, which are committed in ``lib/``.

.. list-table::
   :header-rows: 1

   * - corner
     - SLEEP rise / fall capacitance, pF
     - leakage asleep, nW
     - leakage awake, nW
     - ``cell_leakage_power``, nW
   * - tt_025C_3v30
     - 0.0517091 / 0.0516742
     - 0.000645734
     - 0
     - 0.000322867
   * - ss_100C_3v00
     - 0.050889 / 0.0508537
     - 0.0439857
     - 0
     - 0.0219928
   * - ff_n40C_3v60
     - 0.0527003 / 0.0526667
     - 0.000272582
     - 0
     - 0.000136291

The asleep leakage at ss is 14.66 pA from VPWR. The header study gives 13.1 pA for 19 fingers of the
schematic at ss (``studies/header/switch_leakage.sp``), which is 14.5 pA for 21 fingers.

Run time
--------

Command: ``time taskset -c 0,1 ./target/release/aon33-characterise tech/characterise.toml build`` at commit
313a1f5, on an eight-core machine with the run pinned to cores 0 and 1, so that the pool had two workers.
The nine sessions took 67.6 s of wall clock and 128 s of CPU. The times below are those that the
characteriser writes in ``build/characterise/summary.txt``.

.. list-table::
   :header-rows: 1

   * - cell
     - transients
     - tt_025C_3v30, s
     - ss_100C_3v00, s
     - ff_n40C_3v60, s
   * - ``aon33__inv_1``
     - 49
     - 14.4
     - 14.0
     - 14.3
   * - ``aon33__buf_2``
     - 49
     - 20.2
     - 21.4
     - 19.8
   * - ``aon33__tap_1``
     - 0
     - 9.3
     - 10.2
     - 8.9

The tap cell's session holds only an operating point, so about 9.5 s of every session is the loading of
the models. That leaves 0.096 s a transient for the 2 devices of ``aon33__inv_1`` and 0.22 s for the 6 of
``aon33__buf_2``. A session of four ``aon33__buf_2`` in a chain (24 devices) took 52.3 s on one core in
the first trial below, 0.87 s a transient, so the time of a transient grows about in proportion to the
devices, at about 0.037 s for each.

The same command at commit a13b380, after ``aon33__inv_4`` and ``aon33__conb_1`` were added, ran fifteen
sessions in 42.0 s of wall clock and 80 s of CPU. ``aon33__inv_4`` took 10.0, 8.5 and 8.1 s and
``aon33__conb_1`` 3.5, 3.3 and 2.4 s at tt, ss and ff. The tap cell's sessions took 2.4 to 3.2 s in that run,
so the loading of the models was about three times faster than in the run of the table, and the two runs
are not compared cell by cell.

Extrapolation to the plan
-------------------------

The sixteen cells of the plan are extrapolated with that figure, 9.5 s of loading a session, and device
counts estimated from the plan. A flip-flop has a 7 x 7 clock-to-Q table for each edge of Q, a 7 x 7 reset
table where it has a reset, and 3 x 3 setup, hold, recovery and removal tables found by a 6-step bisection
for each edge of the data. A bisection transient is taken at half the length of a delay transient.

.. list-table::
   :header-rows: 1

   * - cells
     - devices
     - transients a corner
     - s a corner
   * - ``tap_1``, ``fill_1``, ``fill_2``, ``fill_4``, ``fill_8``, ``conb_1``
     - 0 to 4
     - 0
     - 57
   * - ``inv_1``, ``buf_2`` (measured)
     - 2, 6
     - 98
     - 35
   * - ``inv_4``
     - 8
     - 49
     - 24
   * - ``header_single``, ``header_staged4`` (switch pin capacitance only)
     - about 20 each
     - about 20
     - 34
   * - ``header_chain4`` (SLEEP to G0 to G3 and DONE)
     - about 30
     - 245
     - 280
   * - ``dfrtp_1``
     - about 26
     - 309
     - 307
   * - ``dfxtp_1``
     - about 30
     - 206
     - 238
   * - ``sync2_1``
     - about 52
     - 309
     - 600
   * - ``sync3_1``
     - about 78
     - 309
     - 900
   * - sixteen cells
     -
     -
     - about 2,470

At three corners that is about 7,400 s of CPU, or about 62 minutes on two cores, against the 15 minutes
that the plan allows for characterisation. The sequential cells take over four fifths of it, and
``sync3_1`` alone would run 15 minutes at each corner. The method must be made about four times cheaper
before the sequential cells are characterised in release 3, and the row ``plan:ci:characterisation_time``
in ``signoff/pending`` holds the item until then.

Two cheaper settings were tried on one core on the tt session of ``aon33__buf_2``. A 10 ps step changed
no transition by more than 1.0 ps. Gear integration with trtol = 0.15 and a 50 ps step moved transitions
by up to 4.8 ps, past the 2 ps that ``signoff`` arcs allows at small values. Neither is taken. The decks
of that first trial and of the chain session are not in the repository. The script
``studies/characterise/session_trials.sh`` makes the three changes to the session that ``make library``
leaves in ``build/characterise`` and runs the four sessions one after another on one thread. It was run
twice with ``bash studies/characterise/session_trials.sh`` on the session deck that commit a6521eb writes, on an eight-core machine
that other work was also using.

.. list-table::
   :header-rows: 1

   * - session
     - first trial, s
     - script runs, s
     - largest transition change in the script runs, ps
   * - 5 ps step (the characteriser's setting)
     - 21.7
     - 17.3, 14.4
     -
   * - 10 ps step
     - 18.8
     - 11.9, 10.4
     - 1.02
   * - Gear, trtol = 0.15, 50 ps step
     - 13.9
     - 8.4, 8.1
     - 4.77
   * - four ``aon33__buf_2`` in a chain
     - 52.3
     - 35.4, 41.4
     -

The transition changes came out the same in both runs. The times moved by up to a fifth from one run to
the next. The 10 ps step saved 31% and 28% and Gear 51% and 44%, against 13% and 36% in the first trial,
so the savings of the first trial are not reproduced. The chain took 2.0 and 2.9 times the single
session, against 2.4 times in the first trial.

Leakage and gmin
----------------

Every session sets ``gmin=1e-15``, and so does ``[spice]`` of the sign-off configuration. ngspice places
gmin across every junction, and its default of 1e-12 S adds 1e-12 S x (3.3 V)^2 = 0.0109 nW for each
reverse-biased drain junction. That is larger than the leakage of the off thick-oxide devices at 25 C, so
at the default the leakage of ``aon33__inv_1`` with A high was almost all gmin current through the off PMOS
drain. The figures below are operating points on the extracted cells at tt, 3.3 V, 25 C, printed by the
cross-check test.

.. list-table::
   :header-rows: 1

   * - cell and state
     - gmin 1e-15 S (Liberty), nW
     - gmin 1e-12 S, nW
   * - ``aon33__inv_1`` when A
     - 0.0000313
     - 0.0109105
   * - ``aon33__inv_1`` when !A
     - 0.0118377
     - 0.0227167
   * - ``aon33__buf_2`` when A
     - 0.0237067
     - 0.0563439
   * - ``aon33__buf_2`` when !A
     - 0.0119006
     - 0.0445371

Cross-checks
------------

``signoff`` re-simulates every delay and transition table at sample points within 5%, but holds pin
capacitance, leakage and energy only within a factor of 1.35. Each of these three is therefore compared
once more, with a first-order estimate that the test computes from the kit's model parameters or with a
second simulation, tightly enough that a factor of 2 or a swapped edge or state fails. The tests are
``crates/characterise/tests/cross_check.rs``. Apart from the check of a state's leakage against its off
device, they read the committed typical Liberty, the schematics and the extracted netlists, and fail with
a message that names ``make library`` when an extracted netlist is missing.

The pin capacitance of A is the gate area (W x L from the schematic, summed over the devices on A) times
eps_ox / toxe, plus (cgso + cgdo) x W, plus the extracted wiring capacitors on A. The parameters are read
from each device's bin in the kit's ``combined/continuous/models_fet.spice``, where toxe is 11.6 nm for
``nfet_g5v0d10v5`` and 11.75 nm for ``pfet_g5v0d10v5``. The estimate leaves out the Miller doubling of the
capacitance to the output.

The leakage is compared with an operating point that the test writes and runs itself, with the
characteriser's options, on the extracted netlists at tt, 3.3 V and 25 C. The other state must lie further
from the Liberty value than the state named by ``when``.

The committed Liberty does not change with the characteriser's code, so the leakage of ``aon33__inv_1``
with A low is also taken from a session that the test runs with the code under test, and compared within
5% with a second simulation of the off NMOS alone. That device is the NMOS of the extracted cell with its
drain at VDD and its gate, source and body at 0, at tt and 25 C with the same models and options. With A
low the PMOS is on with no voltage across its channel, so the state's leakage is almost all that of the
NMOS. The leakage with A high is 0.0026 times that of the NMOS alone, so swapped states fail. At commit
8fe67ac, ``cargo test --release -p characterise --test cross_check leakage_of_a_state -- --nocapture``
printed 0.0118377 nW for the session with A low, 0.0118375 nW for the NMOS alone (a ratio of 1.0000) and
0.0000313 nW for the session with A high.

The energy is compared at input transition 0.02 ns and load 0.004 pF, where the load is comparable to the
cell's own capacitance and the short-circuit current is small. Over one cycle, rise_power + fall_power +
C_load x VDD^2 is the energy drawn from VPWR less leakage, and it is compared with (C_load + C_own) x VDD^2.
C_own is the wiring on Y (counted twice to A, because A moves the other way), the drain junctions on Y from
ad, pd and the bin's cj, cjsw and cjswg as charge over the full swing, and the gate-drain overlap counted
twice. Half or twice the internal energy would give ratios of 0.832 and 1.593, outside the 10% tolerance.
The rising output draws its own charge and the load's from VPWR, so rise_power must be above fall_power,
and the magnitude of fall_power must be below C_own x VDD^2. fall_power is negative because the rising
input pushes charge into VPWR through the gate and overlap capacitance of the PMOS.

The Liberty is the one committed at c010bf7. The figures were printed by
``cargo test --release -p characterise --test cross_check -- --nocapture``. The ratio is the Liberty value
over the check.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - check
     - ratio
     - tolerance
   * - ``aon33__inv_1`` A capacitance
     - 4.953 fF
     - 5.234 fF estimated (gate 3.320, overlap 0.996, wiring 0.918)
     - 0.946
     - 25%
   * - ``aon33__buf_2`` A capacitance
     - 4.827 fF
     - 5.276 fF estimated (gate 3.320, overlap 0.996, wiring 0.960)
     - 0.915
     - 25%
   * - ``aon33__inv_1`` leakage when A
     - 0.0000313 nW
     - 0.0000314 nW, operating point
     - 0.997
     - 5%
   * - ``aon33__inv_1`` leakage when !A
     - 0.0118377 nW
     - 0.0118377 nW, operating point
     - 1.000
     - 5%
   * - ``aon33__buf_2`` leakage when A
     - 0.0237067 nW
     - 0.0237067 nW, operating point
     - 1.000
     - 5%
   * - ``aon33__buf_2`` leakage when !A
     - 0.0119006 nW
     - 0.0119006 nW, operating point
     - 1.000
     - 5%
   * - ``aon33__inv_1`` energy of one cycle at 0.02 ns and 0.004 pF
     - 81.74 fJ (rise 46.65, fall -8.47, load 43.56)
     - 75.26 fJ estimated (load 43.56, own 31.70)
     - 1.086
     - 10%

The estimate of the energy leaves out the short-circuit current and the channel charge of the gates,
so it falls short of the Liberty. ``aon33__buf_2`` has no energy row, because the charge drawn through the
capacitance between its two stages depends on how far their edges overlap.

The header's SLEEP capacitance and asleep leakage are compared once more in the same way, each with a
session of the code under test at tt, 3.3 V and 25 C on the extracted cell. ``signoff`` runs a bench in place
of the header's arcs, so it simulates neither figure. The test's netlist reader joins the nodes of the RC
extraction that resistors connect into the net of their pin.

The SLEEP capacitance is compared within 3% with a small-signal run of the schematic switch (21 fingers of W =
1.53 um, L = 0.5 um) with VPWR and VVPWR at VDD. The gate capacitance at 1 MHz is taken at 67 SLEEP levels from
0 to VDD and averaged over the swing by the trapezoid rule, and the extracted wiring capacitors on SLEEP are
added. Twice or half the figure fails. The capacitance must also lie between the overlap and wiring alone and
the whole gate area at eps_ox / toxe with them, because the channel forms only while SLEEP is more than a
threshold below VDD.

The asleep leakage is compared within 5% with an operating point of the extracted switch alone, each finger
with its own sizes, the terminals on VVPWR at 0 V and those on SLEEP, VPWR and VPB at VDD. The awake leakage must
lie outside the same tolerance. At commit 17deb7e,
``cargo test --release -p characterise --test cross_check switch -- --nocapture`` printed these rows.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - check
     - ratio
     - tolerance
   * - ``aon33__header_single`` SLEEP capacitance rising
     - 51.709 fF
     - 51.693 fF (sweep 43.163, wiring 8.530)
     - 1.0003
     - 3%
   * - ``aon33__header_single`` SLEEP capacitance falling
     - 51.674 fF
     - 51.693 fF
     - 0.9996
     - 3%
   * - ``aon33__header_single`` leakage when SLEEP
     - 0.0006457 nW
     - 0.0006574 nW, switch alone
     - 0.982
     - 5%

The sweep ran from 25.7 fF with SLEEP at VDD to 51.3 fF with SLEEP at 0 V. The bounds from the gate area are
21.0 fF (overlap 12.48 fF and wiring 8.53 fF) and 68.2 fF (with 47.21 fF of gate area at eps_ox / toxe). The asleep session lies 1.8%
below the switch alone, which is within the residue of the straps.
