# Buffer swing with one fixed load

The first buffer had one diode-connected PMOS load sized for the code 8 branch current. At 1.08 V and -40 C the load ran near threshold at code 0, where the tail only moves it by some 65 mV, and at 0.27 V of overdrive at code 15, which pulled vcm down to 0.31 V and put the bottom of the swing under the pair and tail headroom.

The buffer was split into slices of one input device, one reference device and one load each: a base of two slices and 1, 2, 4 and 8 slices switched by b0 to b3, with the switches in the sources. Every slice keeps its current density at every code, so the down swing is 145 mV at code 0 and 140 mV at code 15 (headroom run, schematic, tt at 1.08 V and -40 C). vdiba gained the b0 to b3 pins for this.
