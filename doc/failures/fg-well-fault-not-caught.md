# Planted well fault no longer caught

The fg_cell fault that starts the VWP well at the FET row, so that the MIM sits over the substrate, raised the FG capacitance to VSS from 0.65 to 0.89 fF in the earlier layout. Once every FG edge faced a CG or VWP shape on its own layer, the same fault gave only 0.10 fF (extracted, tt) against the 0.5 fF limit, so the fg_to_vss row no longer failed.

The cause is that Magic sends an edge's fringe to the substrate only when no other shape on its layer lies within 8 um. The MIM's FG edges on metal 4 now face the CG ring, and the area beneath them is the CG bottom plate, so the well under the MIM no longer changes the FG's capacitance to VSS.

We rewrote the fault to strap the VWP bar under the FG wire to VSS on metal 2 instead of contacting it to the read FET's guard ring. DRC and LVS still pass, and the extracted C(FG,VSS) rises from 0.063 to 1.46 fF at every corner, which the row catches.
