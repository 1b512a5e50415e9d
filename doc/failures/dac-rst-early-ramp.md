# rst low during the first half of a fast ramp

On a 10 us supply ramp at tt, rst stayed near 0 V until vdd reached 0.54 V. The node that holds rst high is pulled up by a PMOS share of pbias, and during a fast ramp pbias has not settled, so the node is left undriven and the output buffer read it as low.

The output inverter was replaced by a NOR of that node and arm, the signal that discharges the timer while the bias is not valid. rst now follows vdd from 0.31 V at tt and 0.45 V at ss_cold on the fast ramp.
