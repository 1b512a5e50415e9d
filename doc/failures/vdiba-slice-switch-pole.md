# Transmission gates on the slice gates

The first code slices switched the input gates of the buffer with transmission gates. At ss_cold the gates' on resistance and the slice input capacitance made a pole near 1 MHz, and Q at code 15 fell to 0.56 (lp_ac at ss_cold, schematic). The switches were moved into the sources and the load supply, where they carry DC but see no signal, and the pole went away.
