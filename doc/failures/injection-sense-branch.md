# Injection hook left the injector source open

The first hci.va sensed the source current with a zero-volt branch, `V(sr, s) <+ 0` and `I(sense)` as the probe. Compiled by OpenVAF and loaded in ngspice 45, the branch behaved as an open circuit between two ports. The injector source floated at 4.2 V with the rail at 5.25 V, and the FET carried about 7 pA instead of 12 uA.

Cause: OpenVAF collapses a zero-volt branch into a node short only between internal nodes. Between two terminals it is left without a conducting equation.

Fix: the source current is sensed by a 1 ohm resistor between the rail and the source, `I(sense) <+ V(sense)/rsense`, and Is is read from its voltage. The drop is 12 uV at the injector's current, far below anything the circuit resolves. A DC operating point of a g5v0d10v5 injector at Vsg 1.55 V now gives 12.5 uA through the hook and 9.9 pA of injection at typical.
