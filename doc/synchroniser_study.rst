Synchroniser study
==================

``aon33__sync2_1`` and ``aon33__sync3_1`` are two- and three-flip-flop synchronisers with CLK, D, RESET_B and Q. Their failure rate is set by the first flip-flop, which samples an asynchronous input and must resolve metastability within a clock period. The study gives the resolution time constant tau of that flip-flop, which MTBF depends on exponentially.

The synchronisers, ``aon33__dfxtp_1`` and this study are not built yet. They belong to release 3 and stand in ``signoff/pending`` until then.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Target
   * - tau of the first flip-flop of ``aon33__sync2_1``, RESET_B high
     - tt, ss, ff
     - reported, used for MTBF
   * - tau of the first flip-flop of ``aon33__sync3_1``, RESET_B high
     - tt, ss, ff
     - reported, used for MTBF
   * - tau of ``aon33__dfxtp_1``
     - tt, ss, ff
     - reported beside the synchronisers
   * - tau of ``sky130_fd_sc_hd__dfxtp_1`` at 1.8 V
     - as the kit gives it
     - reported as context
   * - tau from the divergence of the latch nodes
     - every flip-flop and corner above
     - agrees with the fitted tau

The plan sets no bound on tau and no tolerance for the agreement of the two measures.

Why the synchroniser's own flip-flop
------------------------------------

tau is roughly the capacitance of the storage nodes over the gain of the regenerating pair. The reset of the synchroniser's flip-flops is added either as a series device in a loop gate, which lowers that gate's drive while RESET_B is high, or as a parallel device, which is off but loads the storage node. Either way the loop differs from the reset-free loop of ``dfxtp_1``, so a tau measured on ``dfxtp_1`` does not describe the synchroniser. ``dfxtp_1`` is still reported, because it shows what the reset costs.

Method
------

The testbench uses the extracted netlists, with RESET_B held high on both synchronisers. The net between the first and second flip-flops is labelled in the layout, so that it keeps its name in the extracted netlist and the testbench can probe it.

One ngspice session at each corner sweeps the offset of the D edge against the CLK edge across the metastable window in fixed steps, for the first flip-flop of each synchroniser and for ``aon33__dfxtp_1``, and records the clock-to-Q delay. tau is the slope of that delay against ln(offset), fitted over a part of the sweep that is stated with the result. The same session sweeps ``sky130_fd_sc_hd__dfxtp_1`` at 1.8 V.

The fit is checked by a second simulation of the same flip-flop that measures tau directly from the exponential divergence of its two latch nodes.
