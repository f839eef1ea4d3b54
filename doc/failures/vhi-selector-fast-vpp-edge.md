# Path from VDDA into VPP while VPP is removed

The first whole sign-off run with the new VHI selector failed at ff_hot, nominal and every sample: the program bench's supply check found VPP at 2.258 V against its source at 2.206 V, 827 us into the run, as VPP was removed after DONE. A 52 mV rise over the bench's 100 ohm source resistance is about 0.5 mA pushed out of the program pin.

Cause: the supply comparator runs on well under a microamp and is slow against the tester's VPP edge of about 4 V/us. It still picked VPP, so XSELP stayed on, when VPP had fallen more than a threshold below VDDA and the cross-coupled XSEL2 had turned on. VDDA then fed VPP through XSEL2 and XSELP until the comparator caught up.

Fix: two pFETs take each added switch off at once when its supply is a threshold below the other (XOVRP, source on VDDA and gate on VPP, pulls GSELP up; XOVRD does the same for GSELD). They act only where the cross-coupled pair conducts, so the comparator still decides near the tie. ff_hot nominal and samples 1 and 2 then reached DONE with clean records and vpp_tied at most 0.003%. The larger load on the drivers' gates lengthens the selector's change of side, and the dip there grew (see the note "VHI dips when the selector changes side").
