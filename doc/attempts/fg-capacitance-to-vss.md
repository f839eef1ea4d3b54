# FG capacitance to VSS of the drawn cell

The fg_cell row holds the FG's capacitance to VSS to 0.5 fF, the budget of the plan that keeps IOUT nearly independent of VDDA. Every figure below is from the extracted layout (Magic, capacitance only) through the fg_coupling deck, and agrees with the FG-to-VSS capacitor in Magic's netlist.

| Attempt | Layout | C(FG,VSS) at tt |
|---|---|---|
| 1 | FETs beside the MIM, one 34 um metal 1 FG wire, wells 0.5 um past the guard rings | 2.19 fF |
| 2 | as 1 with the wells widened to cover Magic's 8 um fringe halo around the FG | 0.85 fF |
| 3 | MIM top-plate contact over 5% of the plate, read FET and injector directly above the MIM and the bias FET across the well gap (FG wire about 11 um), bias FET gate contact over 30% of its length, li plate on VWP under the gap crossing | 0.65 fF |

The 0.65 fF is the same at ss_cold and ff_hot. What remains splits into about 0.26 fF from the MIM plate and its tab, 0.05 fF from the via stack, 0.11 fF where the FG crosses between the two wells and 0.23 fF from the FET rows. Small test layouts in Magic showed that a wire over a well still keeps a fixed capacitance to the substrate per micron (about 12.5 aF/um on metal 1 and 4 aF/um on poly), and the MIM top plate about 11 aF per um of its metal 4 edge, whatever lies beneath. The row stays unmet with its best figure, 0.65 fF, and is listed in the pending list.
