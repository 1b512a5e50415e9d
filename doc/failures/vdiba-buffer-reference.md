# Buffer input device out of headroom at 85 C

The buffer's reference input sat on vcml, the level that its output rests at, so the input device's drain-source voltage at rest was the reference device's Vgs. That is 0.24 V at ff_hot_lowv (85 C) and the 100 mV down swing left about 0.14 V, with the tail node at 0.44 V. The buffer alone at 100 mV peak on w gave -25.5 dB at ff_hot_lowv (headroom run, schematic), and the filter's THD was -32.3 dB there.

The reference input now comes from its own level, bref, a long narrow NMOS diode (0.15u/16u) fed 50 nA by a PMOS on the common-mode replica's gate. Its overdrive, about 0.15 V, sets the tail node near 0.1 to 0.15 V at every corner, so the input device keeps 0.4 to 0.6 V between drain and source. The tail also went from five to six times the output branch (the tail mirror from x10 to x12), because the tail partition, not the load, set the second harmonic. The filter's THD is now -48.5 dB at ff_hot_lowv and -47.6 to -50.8 dB at the other corners (thd runs, schematic, before the symmetric pseudo-resistors were merged).

The buffer alone still misses the architecture's -45 dB budget, and the attempts are recorded under "Buffer THD Against the -45 dB Budget".
