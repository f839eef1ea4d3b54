# Comparator hold latch rested mid-rail in mission mode

With its controls low the comparator's NAND hold latch could rest at its metastable point and draw 60 uA at ff_hot (design review, U5).

Cause: in mission mode nothing set the latch, and both NANDs sat half on.

Fix: XQOFF, gated by ENB, forces QH low in mission whatever the latch held. mission_idle reads 0.50 to 0.91 uA of VDDA current beyond IBIAS and IOUT over the three corners (schematic).
