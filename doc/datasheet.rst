Datasheet
=========

Every cell is one row of ``aon33_site`` (0.48 um by 4.07 um) and is drawn with ``sky130_fd_pr__nfet_g5v0d10v5``
and ``sky130_fd_pr__pfet_g5v0d10v5`` at L = 0.5 um. Supply and body ports are the same in every cell.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VPWR
     - inout
     - supply, met1 rail along the top edge
   * - VGND
     - inout
     - ground, met1 rail along the bottom edge
   * - VPB
     - inout
     - nwell, tied to VPWR by ``aon33__tap_1``
   * - VNB
     - inout
     - substrate, tied to VGND by ``aon33__tap_1``

Typical figures are read from ``lib/aon33__tt_025C_3v30.lib`` as ``make library`` wrote it at commit de8dc47
(tt, 3.30 V, 25 C). Bench figures are those of ``signoff sim signoff/aon33.toml BENCH`` at commit 835e414 on
the extracted cells.

aon33__inv_4
------------

Inverter, Y = !A, with four times the devices of ``aon33__inv_1``. Four fingers a side share their sources,
which alternate with the two drains along one diffusion (source, drain, source, drain, source). Every source
and drain strip carries two licon1 cuts in the NMOS and four in the PMOS. The output pin lands on the first
drain, and a met1 strap 0.65 um wide on each band joins the second drain to it through two mcons.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - A
     - input
     - met1 bar on met2 track 1, across met1 tracks 3 to 7
   * - Y
     - output
     - met1 bar on met2 track 2, across met1 tracks 1 to 9

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - size
     - 4.32 x 4.07 um (9 sites), 17.58 um2
   * - NMOS
     - 4 fingers of 0.75 um, 3.0 um in all
   * - PMOS
     - 4 fingers of 1.5 um, 6.0 um in all

.. list-table:: Typical corner, input transition 0.3 ns
   :header-rows: 1

   * - figure
     - 0.01 pF
     - 0.06 pF
   * - A to Y rise delay, ps
     - 117.9
     - 243.3
   * - A to Y fall delay, ps
     - 78.5
     - 202.1
   * - Y rise transition, ps
     - 90.3
     - 202.9
   * - Y fall transition, ps
     - 84.5
     - 176.5
   * - internal energy of a cycle (rise_power plus fall_power), fJ
     - 158.8
     - 136.7

.. list-table:: Typical corner, static figures
   :header-rows: 1

   * - figure
     - value
   * - A capacitance
     - 18.48 fF
   * - leakage with A low
     - 0.0474 nW
   * - leakage with A high
     - 0.000126 nW

The drive is about four times that of ``aon33__inv_1``. At 0.3 ns and four times the load (0.04 pF, taken linearly
between the index points 0.025 and 0.06 pF), the delays are 0.950 (rise) and 0.937 (fall) of those of
``aon33__inv_1`` at 0.01 pF, and the input capacitance is 0.933 of four times that of ``aon33__inv_1``. The
test ``inv_4_drives_four_times_the_load_of_inv_1`` of ``crates/characterise/tests/cross_check.rs`` holds
each ratio within 15%.

The ``drive`` bench drives the largest load of the tables (0.15 pF) from the fastest input edge (0.02 ns from
20% to 80%) and reports the peak supply currents that the output straps carry.

.. list-table:: Peak supply currents, bench ``drive``
   :header-rows: 1

   * - corner
     - from VPWR, mA
     - into VGND, mA
   * - tt_025C_3v30
     - 1.37
     - 1.29
   * - ss_100C_3v00
     - 1.03
     - 0.92
   * - ff_n40C_3v60
     - 1.82
     - 1.71

The kit's hd technology LEF rates met1 at 6.1 mA/um RMS and 2.8 mA/um average and an mcon at 0.36 mA average,
at a junction temperature of 90 C. The 0.29 um output bar carries the whole peak and is rated 1.77 mA RMS, and
each 0.65 um strap carries about half of it and is rated 4.0 mA RMS. The RMS current of an output that
switches in pulses of at most 1.82 mA and under a nanosecond lies far below these ratings at the 10 MHz of
the wake controller.

aon33__conb_1
-------------

Tie cell, HI = 1 and LO = 0. HI is the drain of a PMOS whose gate is held low by a diode-connected NMOS, and LO
is the drain of an NMOS whose gate is held high by a diode-connected PMOS. The gate of a block input that is
tied to HI or LO therefore sees the rail only through the channel of a thick-oxide device, and neither
output sets the gate of the other output's device.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - HI
     - output
     - logic 1, met1 bar on met2 track 0, across met1 tracks 1 to 9
   * - LO
     - output
     - logic 0, met1 bar on met2 track 4, across met1 tracks 1 to 9

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - size
     - 2.40 x 4.07 um (5 sites), 9.77 um2
   * - HI device (PMOS)
     - 1.5 um
   * - bias of the HI device (NMOS, gate on drain)
     - 0.75 um
   * - LO device (NMOS)
     - 0.75 um
   * - bias of the LO device (PMOS, gate on drain)
     - 1.5 um
   * - leakage, typical corner
     - 2.7e-7 nW

The two NMOS share one source on VGND and the two PMOS one source on VPWR. Both ends of every device carry
two licon1 cuts in the NMOS and four in the PMOS, each gate contact has two, and the outputs reach their pins
through three mcons (HI) and two (LO).

Choice of device
~~~~~~~~~~~~~~~~

The ties are thick-oxide transistors and not the kit's poly resistor ``sky130_fd_pr__res_generic_po``. A poly
resistor would bring a resistor marker that no other cell draws and that the rules table and the QA checks do
not know. Magic's rules would also hold its body 0.48 um (poly.9) from every poly and diffusion, including
those of the neighbouring cells across abutment, where the other cells keep their poly only half the poly
spacing (0.13 um) from the shared edge, so the body would need an inset of 0.35 um on each side that no other
cell keeps. The transistors are the library's own two devices, so the kit's rules, the abutment and QA checks
and the characteriser judge the cell as they judge the logic cells. In a pair of ties that hold each other's
gates (HI on the NMOS gate, LO on the PMOS gate), two devices fewer, a step coupled onto one output also moves
the gate of the other output's device, and one that takes LO within a PMOS threshold of VDD turns the HI
device off. The diode-connected bias devices hold each gate from its own rail whatever the outputs do.

Power-up and disturbance
~~~~~~~~~~~~~~~~~~~~~~~~

The ``tie`` bench ramps VPWR and VPB from 0 to VDD over 1 us with 50 fF (about ten inputs of ``aon33__inv_1``)
on each output. It then couples a full-swing step through 50 fF onto both outputs, rising at 2 us and
falling at 3 us, each edge 0.1 ns long. The rows on the outputs after power-up must hold at every corner.
The disturbance rows are reported only.

.. list-table:: Bench ``tie``
   :header-rows: 1

   * - figure
     - limit
     - tt_025C_3v30
     - ss_100C_3v00
     - ff_n40C_3v60
   * - HI 0.5 us after the ramp, % of VDD
     - at least 99
     - 100
     - 100
     - 100
   * - LO 0.5 us after the ramp, % of VDD
     - at most 1
     - 6.9e-6
     - 1.4e-5
     - 3.6e-6
   * - lowest HI after the falling step, % of VDD
     -
     - 54.4
     - 53.6
     - 55.5
   * - time for HI to return above 99% of VDD, ns
     -
     - 2.30
     - 3.06
     - 1.71
   * - highest LO after the rising step, % of VDD
     -
     - 45.2
     - 46.3
     - 43.8
   * - time for LO to return below 1% of VDD, ns
     -
     - 1.67
     - 2.41
     - 1.21

By hand, a step of VDD through 50 fF onto the 50 fF load and the 0.66 fF of wiring that the extracted netlist
gives HI (the drain junction left out) leaves HI at 50.66 / 100.66 of VDD, 50.3%, if the tie does nothing during
the edge. The bench gives 54.4% at tt, because the PMOS already restores HI during the 0.1 ns edge.
