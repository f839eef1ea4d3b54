# FG capacitance to VSS of the drawn cell was over budget

The drawn fg_cell passed DRC (KLayout and Magic) and LVS, but the FG capacitance to VSS of the extracted cell was 0.65 fF at every corner against the 0.5 fF budget of the plan. The figure comes from the fg_coupling bench on the extracted netlist, and agreed with the 0.648 fF capacitor that Magic wrote between FG and VSS.

We first drew the FETs beside the MIM with a single 34 um metal 1 FG wire and the wells 0.5 um past the guard rings. That gave 2.19 fF. Magic's sky130 rules count fringe to the substrate up to 8 um from a shape (sidehalo), so a well only shields fully when it extends that far. Wider wells alone brought it to 0.85 fF.

What remained did not go away with wider wells or with shields beneath, as small test layouts in Magic showed:
- a metal 1 wire over a well that extends 8 or 12 um past it keeps about 12.5 aF/um to the substrate (metal 2 about 17, li about 9, poly about 4);
- the MIM top plate keeps about 11 aF per um of its metal 4 perimeter, whether the well, a metal 2 plate or a wider metal 3 bottom plate lies beneath it;
- an li plate under a metal 1 wire over the substrate leaves about 40 aF/um.

The third layout was built around that:
- the top-plate contact covers 5% of the MIM (generator parameter ccov), which cut the plate's share from 0.56 to about 0.2 fF;
- the read FET and injector sit directly above the MIM and the bias FET across the well gap, with every gate bar facing one FG wire of about 11 um;
- the bias FET's gate contact covers 30% of its length, and an li plate on VWP lies under the FG where it crosses the gap.

The measured split (extracted, tt) was about 0.26 fF from the MIM and its tab, 0.05 fF from the via stack, 0.11 fF where the FG crosses the gap and the rest from the FET rows.

Those per-micron figures held only for edges with nothing beside them. Magic sends an edge's fringe to the substrate only when no other shape on the same layer lies within 8 um outward of it: a 10 um metal 1 wire alone over a well gave 125.7 aF, and the same wire between two VWP wires 0.14 to 7.9 um away gave 1.4 aF.

Fix: every FG edge now faces a CG or VWP shape on its own layer, with the devices, wells and FG route unchanged. A CG ring on metal 4 surrounds the top-plate strip and its tab, CG cages on metal 3 and metal 2 surround the via stack, and VWP metal 1 bars run under and above the FG wire and between the FETs. C(FG,VSS) is now 0.063 fF at every corner. The FG's capacitance to CG and VWP grows by a few fF, which is coupling the plan wants, and k at tt falls to 0.920.

Extracted results of the earlier layout, before the shields:

| Corner | CT (fF) | k | C(FG,CG) (fF) | C(FG,VSS) (fF) |
|---|---|---|---|---|
| tt | 373.1 | 0.924 | 344.7 | 0.652 |
| ss_cold | 413.2 | 0.943 | 389.8 | 0.652 |
| ff_hot | 333.8 | 0.906 | 302.6 | 0.652 |

The schematic gives CT = 364.9 fF and k = 0.937 at tt.

Extracted results with the shields:

| Corner | CT (fF) | k | C(FG,CG) (fF) | C(FG,VSS) (fF) |
|---|---|---|---|---|
| tt | 377.4 | 0.920 | 347.3 | 0.063 |
| ss_cold | 417.5 | 0.940 | 392.4 | 0.063 |
| ff_hot | 338.0 | 0.903 | 305.1 | 0.063 |
