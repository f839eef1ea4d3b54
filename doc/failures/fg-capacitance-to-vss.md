# FG capacitance to VSS of the drawn cell is over budget

The drawn fg_cell passes DRC (KLayout and Magic) and LVS, but the FG capacitance to VSS of the extracted cell is 0.65 fF at every corner against the 0.5 fF budget of the plan. The figure comes from the fg_coupling bench on the extracted netlist, and agrees with the 0.648 fF capacitor that Magic writes between FG and VSS.

We first drew the FETs beside the MIM with a single 34 um metal 1 FG wire and the wells 0.5 um past the guard rings. That gave 2.19 fF. Magic's sky130 rules count fringe to the substrate up to 8 um from a shape (sidehalo), so a well only shields fully when it extends that far. Wider wells alone brought it to 0.85 fF.

What remains does not go away with wider wells or shields, as small test layouts in Magic showed:
- a metal 1 wire over a well that extends 8 or 12 um past it keeps about 12.5 aF/um to the substrate (metal 2 about 17, li about 9, poly about 4);
- the MIM top plate keeps about 11 aF per um of its metal 4 perimeter, whether the well, a metal 2 plate or a wider metal 3 bottom plate lies beneath it;
- an li plate under a metal 1 wire over the substrate leaves about 40 aF/um.

The present layout is built around that:
- the top-plate contact covers 5% of the MIM (generator parameter ccov), which cut the plate's share from 0.56 to about 0.2 fF;
- the read FET and injector sit directly above the MIM and the bias FET across the well gap, with every gate bar facing one FG wire of about 11 um;
- the bias FET's gate contact covers 30% of its length, and an li plate on VWP lies under the FG where it crosses the gap.

The measured split (extracted, tt) is about 0.26 fF from the MIM and its tab, 0.05 fF from the via stack, 0.11 fF where the FG crosses the gap and the rest from the FET rows. We see no way under 0.5 fF with three gates in two wells and the FG as the MIM top plate. The choices left are a smaller budget share for other terms in the VDDA sensitivity, a different plate assignment, or a field-solver figure in place of Magic's, and they belong to the plan.

Extracted results at the three corners:

| Corner | CT (fF) | k | C(FG,CG) (fF) | C(FG,VSS) (fF) |
|---|---|---|---|---|
| tt | 373.1 | 0.924 | 344.7 | 0.652 |
| ss_cold | 413.2 | 0.943 | 389.8 | 0.652 |
| ff_hot | 333.8 | 0.906 | 302.6 | 0.652 |

The schematic gives CT = 364.9 fF and k = 0.937 at tt.
