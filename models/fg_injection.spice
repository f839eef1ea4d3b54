* Hot-electron injection hook for one pFET of the floating-gate cell
.param hci_alpha = 1.30e-5
.param hci_beta = 155.75
.param hci_delta = 0.702
.param hci_lambda = 1.0
.model hci_pfet hci alpha={hci_alpha} beta={hci_beta} delta={hci_delta} lambda={hci_lambda}

.subckt fg_injection RAIL SRC FG DRAIN
NINJ RAIL SRC FG DRAIN hci_pfet
.ends fg_injection
