Synchroniser study
==================

``aon33__sync2_1`` and ``aon33__sync3_1`` are two- and three-flip-flop synchronisers with CLK, D and Q, and no reset (design review finding 30). Their failure rate is set by the first flip-flop, which samples an asynchronous input and must resolve metastability within a clock period. The study gives the resolution time constant tau of that flip-flop, which MTBF depends on exponentially.

The synchronisers, ``aon33__dfxtp_1`` and this study are not built yet. They belong to release 3 and stand in ``signoff/pending`` until then.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Target
   * - tau of the first flip-flop of ``aon33__sync2_1``
     - tt, ss, ff
     - reported, used for MTBF
   * - tau of the first flip-flop of ``aon33__sync3_1``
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

tau is roughly the capacitance of the storage nodes over the gain of the regenerating pair. Both depend on the layout of the loop, its wiring and the diffusion it shares with the next stage, so tau is fitted on the first flip-flop of each synchroniser as drawn and extracted. The synchronisers carry no reset, because reset devices on the latch nodes lower the gain of the first stage and load it, which raises tau. Reset of the wake controller lives in ``aon33__dfrtp_1``. ``aon33__dfxtp_1`` is reported beside them.

Method
------

The testbench uses the extracted netlists. The net between the first and second flip-flops is labelled in the layout, so that it keeps its name in the extracted netlist and the testbench can probe it.

One ngspice session at each corner sweeps the offset of the D edge against the CLK edge across the metastable window in fixed steps, for the first flip-flop of each synchroniser and for ``aon33__dfxtp_1``, and records the clock-to-Q delay. tau is the slope of that delay against ln(offset), fitted over a part of the sweep that is stated with the result. The same session sweeps ``sky130_fd_sc_hd__dfxtp_1`` at 1.8 V.

The fit is checked by a second simulation of the same flip-flop that measures tau directly from the exponential divergence of its two latch nodes.
