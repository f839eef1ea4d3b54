# IOUT moved when VPP was removed after programming

In the first whole sign-off run IOUT rose by 0.5 to 0.7% when the tester removed VPP after DONE, while the FG held its charge. The budget for verify against mission is 0.1%.

Cause: the 1 uA of Iref2 flowed from VDDA through the well switch, VWP and R_ref in every mode, so the well sat 2.4 mV below VDDA in verify. The switch's well is on VHI, which falls from VPP to VDDA when VPP is removed, and its on-resistance falls with the body effect. VWP is the read FET's source, so the 0.45 mV rise of VWP moved IOUT by about 0.5%. A mission-mode transient at tt (schematic, FG held, VPP stepped from 5.25 V to 0 V) gave these figures:

| Circuit | VWP below VDDA, VPP on and off | IOUT change |
|---|---|---|
| Iref2 always on, switch 4 um wide | 2.40 and 1.94 mV | +0.495% |
| Iref2 always on, switch 8 um wide | 1.16 and 0.94 mV | +0.235% |
| Iref2 only while the well is on VPP, switch 8 um wide | 0.10 and 0.09 mV | +0.020% |

Fix: the Iref2 sink in bias_gen has an enable device driven by the well control (WP_H), so it runs only while the well is on VPP, and the VDDA side of the well switch is 8 um wide. The program bench prints vpp_removal_pct, which is held to 0.1% at every corner.
