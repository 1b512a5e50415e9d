# Enable lines beside a QF gate

The enable logic of bits 2 and 3 was first placed at the right end of the two signal rows, so its en2 and en3 tracks crossed the pair from the trunk field at the left edge. In the extracted netlist en2 held 3.9 fF to gp and nothing comparable to gn (found by reading the extracted netlist, signoff run of signoff/vdiba.toml, pex). A change of b2 then steps gp alone by up to 1.6 mV against the 3 pF coupling capacitor, an offset that the pseudo-resistors remove only slowly, and at -40 C over seconds.

All enable logic now sits at the left end of the signal rows, beside the trunk field. The extracted netlist holds no capacitance from gp or gn to any code pin, enable line, z or w, and the two QF gates carry 44.3 and 46.5 fF of wiring.
