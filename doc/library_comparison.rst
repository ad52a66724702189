Comparison with the kit's cells
===============================

The aon33 cells are drawn with the thick-oxide devices ``sky130_fd_pr__nfet_g5v0d10v5`` and
``sky130_fd_pr__pfet_g5v0d10v5`` and run at 3.3 V. The kit's high-density library ``sky130_fd_sc_hd`` is
drawn with the 1.8 V core devices. Each aon33 cell is set beside the kit's cell of the same function and
size, both read from the typical Liberty at 25 C. The kit's figures are context only, because the two
libraries run at different supplies and on different devices.

Figures
-------

Every delay and energy is read from the tables at the one operating point stated under the table, which lies
inside the index of both libraries. Values between index points are interpolated bilinearly. Area and leakage
are single attributes of the cell and do not depend on the operating point.

===========================  =======  ==========  ========  =========  =========  ==========  =============  ==============  ============  =======================
Cell                         VDD (V)  Area (um2)  Cin (fF)  Rise (ps)  Fall (ps)  Delay (ps)  Internal (fJ)  With load (fJ)  Leakage (nW)  Source
===========================  =======  ==========  ========  =========  =========  ==========  =============  ==============  ============  =======================
``aon33__inv_1``             3.3      7.81        4.95      141.0      123.5      132.3       37.1           146.0           0.00593       aon33 de8dc47
``sky130_fd_sc_hd__inv_1``   1.8      3.75        2.30      113.9      80.6       97.2        5.5            37.9            0.00533       sky130_fd_sc_hd 2a8fc29
``aon33__inv_4``             3.3      17.58       18.48     75.6       62.7       69.2        103.9          212.8           0.0237        aon33 de8dc47
``sky130_fd_sc_hd__inv_4``   1.8      6.26        9.00      75.1       42.0       58.5        16.0           48.4            0.00446       sky130_fd_sc_hd 2a8fc29
``aon33__buf_2``             3.3      17.58       4.83      196.5      211.9      204.2       182.6          291.5           0.0178        aon33 de8dc47
``sky130_fd_sc_hd__buf_2``   1.8      5.00        1.73      137.7      158.3      148.0       26.8           59.2            0.00393       sky130_fd_sc_hd 2a8fc29
``aon33__conb_1``            3.3      9.77        n/a       n/a        n/a        n/a         n/a            n/a             2.75e-07      aon33 de8dc47
``sky130_fd_sc_hd__conb_1``  1.8      3.75        n/a       n/a        n/a        n/a         n/a            n/a             0.00324       sky130_fd_sc_hd 2a8fc29
===========================  =======  ==========  ========  =========  =========  ==========  =============  ==============  ============  =======================

Input transition 0.1 ns and output load 0.01 pF for every cell. A tie cell has no input and no timing arc, so its Cin, delay and energy are n/a.

=======================  ====================================================================================
Source                   Liberty
=======================  ====================================================================================
aon33 de8dc47            ``lib/aon33__tt_025C_3v30.lib``, written by ``make library`` at commit de8dc47
sky130_fd_sc_hd 2a8fc29  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``
=======================  ====================================================================================

.. list-table::
   :header-rows: 1

   * - column
     - definition
   * - Cin
     - ``capacitance`` of input pin A
   * - Rise, Fall
     - ``cell_rise`` and ``cell_fall`` of the arc from A to the output
   * - Delay
     - mean of Rise and Fall
   * - Internal
     - ``rise_power`` plus ``fall_power`` of the arc, the internal energy of one output cycle
   * - With load
     - Internal plus the load's C x VDD^2, the energy of one output cycle with its load
   * - Leakage
     - ``cell_leakage_power`` of the cell, scaled to nW by the library's ``leakage_power_unit`` (1nW in both)

The two libraries split the load's energy between their power tables in different ways. The kit writes
``switching_power_split_model : "true"`` and puts half of C x VDD^2 into ``rise_power`` and takes half out of
``fall_power``, while the aon33 characteriser takes the whole of it out of ``rise_power``. Only the sum of
the two edges has the same meaning in both, so no single edge is compared.

With the Liberty files of aon33 de8dc47 and sky130_fd_sc_hd 2a8fc29, at this point the aon33 cells take 2.1
(inv_1), 2.8 (inv_4) and 3.5 (buf_2) times the area of the kit's cells. They are 1.4 (inv_1), 1.2 (inv_4)
and 1.4 (buf_2) times slower. Their internal energy is 6.7 (inv_1), 6.5 (inv_4) and 6.8 (buf_2) times the
kit's. That is about twice the (3.3 / 1.8)^2 = 3.4 that the supply accounts for, in line with input
capacitances 2.1 to 2.8 times the kit's. With the load, the energy of a cycle is 3.9 (inv_1), 4.4 (inv_4)
and 4.9 (buf_2) times the kit's. At rest, ``aon33__inv_1`` leaks 1.1 times as much as the kit's inverter of
the same size, and ``aon33__inv_4`` and ``aon33__buf_2`` leak 5.3 and 4.5 times as much as theirs.

The tie cell ``aon33__conb_1`` takes 2.6 times the area of ``sky130_fd_sc_hd__conb_1``. For the two tie
cells the table compares only supply, area and leakage. They have no input, no timing arc and no internal
power table, so there is no input capacitance, delay or switching energy to set side by side. The table does
not compare how firmly HI and LO hold the nets they drive, nor the load that each Liberty allows on them.
For ``aon33__conb_1`` the first is in the bench ``tie`` of ``doc/datasheet.rst``.

Reproducing the table
---------------------

The table is printed by ``studies/characterise/compare_kit.py``, run from the top of the repository with
``PDK_ROOT`` set to the kit::

    python3 studies/characterise/compare_kit.py --transition 0.1 --load 0.01

The aon33 figures name the last commit of their Liberty file, and the program refuses to run while the
file differs from that commit. The kit's figures name the ``sky130_fd_sc_hd`` commit that the kit records
in ``$PDK_ROOT/sky130A/.config/nodeinfo.json``. A missing file, cell, pin, arc, table, ``cell_leakage_power``
or ``leakage_power_unit``, an unreadable number or unit and a point outside a table's index each stop the
program with a message and exit status 1.

The cells compared are listed in ``PAIRS`` at the top of the program, one ``Pair`` for each aon33 cell with
its kit cell, input pin and output pin. A tie cell is listed with ``None`` for both pins. Its cell must
then have at least one pin, and every pin must be an output without a timing or internal power group, or
the program stops. A pair that names only one pin also stops it. The reader, the interpolation, the tie
rows and the leakage units are tested with::

    python3 -m unittest discover -s studies/characterise -p 'test_*.py'
