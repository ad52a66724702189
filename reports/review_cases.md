# Second review cases

Four cases were filed against the plan after its first review. Cases 1 and 3 were checked with single-device operating points on the kit's combined models. Cases 2 and 4 concern parts that are not built yet (the synchronisers and the QA kit), so they were judged by reasoning only and nothing was simulated for them.

Every figure below comes from `studies/review/run.sh DECK CORNER`, run from the repository root with `PDK_ROOT` set. Each run is one ngspice batch session with one thread and seed 1, in its own temporary folder, on the kit's combined model library (`libs.tech/combined/sky130.lib.spice`, section CORNER). No extracted netlist, transient or wake bench was run. The runner fails on any ngspice error or warning and on a result row with a figure missing. Every figure below came out the same when all six sessions were run again with the runner of commit 95d3d81, which added those checks.

## Case 1: steady drop at 0.25 mA

One `sky130_fd_pr__pfet_g5v0d10v5` switch with L = 0.5 um, gate at 0 V, source and body at 3.00 V, written as per-finger devices of 1.53 um (`m=` on the instance), as extraction gives them.

Command for every row: `studies/review/run.sh studies/review/steady_drop.sp ss`

| figure | corner | value |
|---|---|---|
| drop, 17 fingers (26.01 um), 13.2 kohm load | ss, 3.00 V, 100 C | 85.5 mV, load current 220.8 uA |
| drop, 17 fingers (26.01 um), 0.25 mA source | ss, 3.00 V, 100 C | 97.1 mV |
| drop, 18 fingers (27.54 um), 0.25 mA source | ss, 3.00 V, 100 C | 91.6 mV |
| drop, 19 fingers (29.07 um), 0.25 mA source | ss, 3.00 V, 100 C | 86.7 mV |
| drop, 20 fingers (30.60 um), 0.25 mA source | ss, 3.00 V, 100 C | 82.2 mV |
| drop, one instance w = 26.01 nf = 17, 0.25 mA source | ss, 3.00 V, 100 C | 96.8 mV |

The drop falls as 1/W, so the width at exactly 90 mV is about 28.1 um, which is not a whole number of 1.53 um fingers. The least whole-finger width at or under 90 mV is 19 fingers (29.07 um). That leaves 3.3 mV, about 13 ohm, for the met2 straps and via stacks of the real cell.

Verdict: holds. The 13.2 kohm load draws only 220.8 uA at 3.00 V, so the plan's bench passes 17 fingers at 85.5 mV while the same device drops 97.1 mV at the specified 0.25 mA.

## Case 2: tau on the synchroniser's own flip-flop

Judged by reasoning, because `sync2_1`, `sync3_1` and `dfxtp_1` do not exist yet.

The resolution time constant is roughly the node capacitance over the small-signal gain of the regenerating pair (C / gm). An asynchronous reset is added to a latch either as a series device in a loop gate (NAND or NOR in place of an inverter), which lowers the gain of that gate when RESET_B is inactive, or as a parallel device, which is off but loads the storage node with its drain capacitance. Either way the loop that resolves metastability in `sync2_1` and `sync3_1` is a different circuit from the reset-free loop of `dfxtp_1`, and its tau differs from it. MTBF depends exponentially on tau, so a tau from `dfxtp_1` does not describe the delivered synchroniser.

Verdict: holds. The fit must be made on the extracted first flip-flop of each synchroniser with RESET_B high at every corner, and `dfxtp_1` reported beside it.

## Case 3: NMOS against PMOS speed

Devices: the delay-element pull-down is an `sky130_fd_pr__nfet_g5v0d10v5` with W = 1 um and L = 4 um, at Vgs = Vds = VDD. The switch is one `sky130_fd_pr__pfet_g5v0d10v5` finger with W = 1.53 um and L = 0.5 um, with its gate at 0 V, at Vds = -VDD (saturated) and at Vds = -0.15 V (near the end of a wake). Currents are per um of width.

The tracking ratio K is (I_n / I_p) at the corner divided by (I_n / I_p) at tt, 3.30 V, 25 C. Stage delays scale with 1 / I_n and the charge of VVPWR with 1 / I_p, so K above 1 means the chain, and so DONE, runs early against VVPWR by that factor compared with tt.

Command: `studies/review/run.sh studies/review/on_current.sp CORNER` with CORNER in tt, ss, ff, fs and sf. Each session prints all three supply and temperature points, and the rows below are the ones asked for.

| corner | VDD, temperature | I_n, uA/um | I_p saturated, uA/um | I_p at 0.15 V, uA/um | K, saturated | K, at 0.15 V |
|---|---|---|---|---|---|---|
| tt | 3.30 V, 25 C | 57.2 | 157.0 | 20.15 | 1.000 | 1.000 |
| ss | 3.00 V, 100 C | 32.1 | 106.9 | 14.61 | 0.825 | 0.775 |
| ff | 3.60 V, -40 C | 100.8 | 226.2 | 27.54 | 1.224 | 1.290 |
| fs | 3.00 V, 100 C | 32.8 | 128.9 | 16.75 | 0.698 | 0.689 |
| fs | 3.60 V, -40 C | 89.0 | 223.0 | 26.97 | 1.096 | 1.163 |
| sf | 3.00 V, 100 C | 36.9 | 108.1 | 15.02 | 0.937 | 0.866 |
| sf | 3.60 V, -40 C | 98.5 | 193.4 | 24.63 | 1.399 | 1.410 |

For these two devices the kit section named `sf` gives the fast NMOS and the slow PMOS, and `fs` the reverse. At 3.30 V and 25 C, `sf` moves I_n by +5.6% and I_p by -7.9% against tt, although the comment at the head of that library file calls `sf` "Slow N/Fast P". The corner that the case describes is therefore the kit's `sf`, and both skewed sections have to be run by name.

The three corners of the plan span K from 0.825 to 1.224 (saturated) and 0.775 to 1.290 (at 0.15 V). `sf` at 3.60 V and -40 C reaches 1.399 and 1.410, so it lies 14% and 9% past ff and is not bounded by any corner that the plan runs. The saturated PMOS current is still highest at ff (226.2 against 223.0 at `fs` and 193.4 at `sf`), so these runs do not show a skewed corner setting the inrush peak, but the group overlap also depends on the chain and only the wake bench can settle it.

Verdict: holds. DONE order is decided by the ratio of chain speed to switch strength, which the kit's `sf` corner at 3.60 V and -40 C skews beyond ff. The DONE margin itself was not measured, because the staged header does not exist.

## Case 4: minimum_edges on a library drawn at relaxed values

Judged by reasoning, because perimetercheck is not built yet.

aon33 is drawn at the relaxed value of each rule (the kit minimum times 1.2, rounded up to the 5 nm grid). `minimum_edges` as planned reports only pairs at exactly the kit minimum or below it. A li1 spacing of 0.175 (li.3, minimum 0.17, relaxed 0.205) is neither, so it is not reported. The KLayout deck passes it, `contacts` only counts cuts, and `abutment` measures only the well and implant layers at cell junctions, so nothing in the flow catches it, and the claim that every rule is drawn at its relaxed value is left unproven. For hd and hdll, which are drawn at the kit minimum, a report of every pair below the relaxed value would list almost every edge, so the exact-minimum count is still the useful figure there.

Verdict: holds. For aon33 every pair below the relaxed value must be a finding, and a planted li1 spacing of 0.200 (one grid step below 0.205) must be reported while 0.205 must not.
