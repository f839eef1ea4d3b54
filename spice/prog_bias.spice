.subckt prog_bias VWP NS VREF VSS

* R_DEG AND R_REF
* Every unit is 6.8 um of 0.35 um xhigh_po, about 50 kohm, four in series for 200 kohm.
* The eight units sit in one row in the order D R R D D R R D, so both strings share one centroid.
XRDEG1 VWP DEG1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRREF1 VWP REF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRREF2 REF1 REF2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRDEG2 DEG1 DEG2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRDEG3 DEG2 DEG3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRREF3 REF2 REF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRREF4 REF3 VREF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XRDEG4 DEG3 NS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.8

* WIRE LOADS
CWIRE_NS NS VSS 8f      ; route to the cell and the OTA, plus the bias FET well
CWIRE_VREF VREF VSS 5f
.ends prog_bias
