# VDDL monitor tripped below the level shifters' lowest working VDDL

VDDL browning out to 0.9 V at tt while the cell injected at VPP 5.5 V moved the FG by 28 fine steps in 99 us (design review, V1). The first monitor tripped between 0.55 and 1.0 V with VHI and corner, while the shifters stop following their inputs below about 1.0 to 1.2 V.

Cause: the monitor was a pFET stack gated by VDDL against an nFET, whose trip follows the thresholds and VHI.

Fix: VDDL is compared with VREF, two thick-oxide Vgs fed from a native device's leakage, in the new supply monitor. vddl_brownout prints trip points of 1.30 to 1.37 V at VPP 5.5 V over the three corners, and its worst FG shift over levels from 0.6 to 1.5 V is 0.14 fine step (schematic).
