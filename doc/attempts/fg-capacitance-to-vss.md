# FG capacitance to VSS of the drawn cell

The fg_cell row holds the FG's capacitance to VSS to 0.5 fF, the budget of the plan that keeps IOUT nearly independent of VDDA. Every cell figure below is from the extracted layout (Magic, capacitance only) through the fg_coupling deck, and agrees with the FG-to-VSS capacitor in Magic's netlist. Figures for small test layouts are read from Magic's netlist directly.

| Attempt | Layout | C(FG,VSS) at tt |
|---|---|---|
| 1 | FETs beside the MIM, one 34 um metal 1 FG wire, wells 0.5 um past the guard rings | 2.19 fF |
| 2 | as 1 with the wells widened to cover Magic's 8 um fringe halo around the FG | 0.85 fF |
| 3 | MIM top-plate contact over 5% of the plate, read FET and injector directly above the MIM and the bias FET across the well gap (FG wire about 11 um), bias FET gate contact over 30% of its length, li plate on VWP under the gap crossing | 0.65 fF |
| 4 | as 3, with every FG edge facing a CG or VWP shape on its own layer | 0.063 fF |

The 0.65 fF is the same at ss_cold and ff_hot. What remains splits into about 0.26 fF from the MIM plate and its tab, 0.05 fF from the via stack, 0.11 fF where the FG crosses between the two wells and 0.23 fF from the FET rows. Small test layouts in Magic showed that a wire over a well still keeps a fixed capacitance to the substrate per micron (about 12.5 aF/um on metal 1 and 4 aF/um on poly), and the MIM top plate about 11 aF per um of its metal 4 edge, whatever lies beneath. After attempt 3 the row was unmet at 0.65 fF.

## Attempt 4

Magic's sky130 rules shield fringe within 8 um (fringeshieldhalo). An edge sends its fringe to the substrate only when no other shape on the same layer lies within 8 um outward of it. The fixed per-micron figures of attempt 3 therefore hold only for edges with nothing beside them, as these test layouts over a wide well show:

| Test layout | C to VSS |
|---|---|
| metal 1 wire 10 um long, alone | 125.7 aF |
| the same wire between two VWP metal 1 wires 0.14 to 7.9 um away | 1.4 aF |
| the same wire between two VWP metal 1 wires 10 um away | 124.3 aF |
| metal 4 strip 0.64 by 5.64 um on a metal 3 plate | 187 aF |
| the same strip inside a metal 4 ring on the plate's net | none extracted |

We kept the devices, wells, poly and FG route of attempt 3 and gave every FG edge a CG or VWP neighbour on its own layer:
- a CG ring on metal 4 around the top-plate strip and its tab, joined to the bottom-plate contact strip of the MIM
- CG cages on metal 3 and metal 2 around the via stack, the metal 3 cage grown from the bottom plate
- a VWP metal 1 bar under the whole FG wire, contacted to the read FET's guard ring
- VWP metal 1 bars above the FG wire, between the source and drain strips of each FET and in the gaps between the FETs.

Above the wire the read FET's bar is the VWP port carried down to it. The gap bars are contacted to a guard ring or to the li plate, the injector's bar rises to its top ring, and the bias FET's bar is bridged on metal 2 over its source strip to the gap bar. DRC (KLayout and Magic) and LVS pass, and `signoff run -j 2 signoff/fg_cell.toml` ends in SIGNOFF PASS in about 7 s.

Extracted results at the three corners:

| Corner | CT (fF) | k | C(FG,CG) (fF) | C(FG,VSS) (fF) |
|---|---|---|---|---|
| tt | 377.4 | 0.920 | 347.3 | 0.063 |
| ss_cold | 417.5 | 0.940 | 392.4 | 0.063 |
| ff_hot | 338.0 | 0.903 | 305.1 | 0.063 |

The schematic gives k = 0.937 at tt. The shields add coupling to VWP and CG and take it from the other nets, as Magic's netlist shows:

| FG to | Attempt 3 (fF) | Attempt 4 (fF) |
|---|---|---|
| VWP | 2.64 | 5.15 |
| CG, wiring | 2.84 | 5.40 |
| NS | 1.41 | 1.22 |
| DB | 0.171 | 0.162 |
| DR | 0.114 | 0.098 |
| DI | 0.042 | 0.037 |

The extra VWP coupling lowers k by 0.004 against attempt 3. The poly route between the FETs and shorter FG pieces were not needed.

The planted well fault of attempt 3, which starts the VWP well at the FET row, gives only 0.10 fF with these shields, because the MIM's FG edges now face CG on metal 4. The fault now straps the VWP bar under the FG wire to VSS instead, which gives 1.46 fF at every corner.
