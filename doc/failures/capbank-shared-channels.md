# Shared channels loaded Cf1 and Cf2 alike

The first drawing of capbank ran one Cf1 and one Cf2 track side by side in every channel between columns, each TopMetal1 track stacked over its Metal5 bottom-plate track. The extracted netlist held 147 fF between z1 and bp and 129 fF between z2 and hp beyond the MIM units, and 101 fF between z1 and z2. Both capacitors carried about the same wiring, so Cf1/Cf2 read 1.9864 between the plates and 1.9668 at the top-plate nodes, against 2 within 0.5% (found by reading the extracted netlist, tt).

The channels now alternate between Cf2 and Cf1. Every column holds units of both, so each unit has a channel of its own net on one side and the two top-plate nets never share a channel. The bottom plates run in Metal5 in the channels between rows, so top and bottom tracks cross only where channels meet. The capbank_ratio run gives a cf_ratio of 1.9999 at all five corners (extracted). The node ratio is 1.9888 to 1.9908, because both capacitors still carry about 80 fF of track and bus each.
