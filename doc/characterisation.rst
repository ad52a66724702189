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
weak cell at its largest load, and the loads from a lone pin to about 30 input pins. The steps grow by
about 2.5 times, so the tables have their closest points at the small end, where they bend.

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
