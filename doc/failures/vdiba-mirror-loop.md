# Ringing in the level-shifted mirror

The follower of the level shift and the mirror gates form a local loop with two poles, the mirror input and the gates. With the bypass capacitor removed, the mirror gate's response to a current into the mirror input peaks by 7 to 14 dB at ss_cold and ff_hot_lowv, codes 0 and 15 (mirror_loop deck with the bypass at 1 fF, hand runs outside the repository, schematic).

A 0.6 pF MIM capacitor from each mirror input to its gates now carries the gates at high frequency, so the mirror acts as a diode there. The peaking is at most 1.18 dB at every corner and code (mirror_loop run, schematic, ff_hot, code 0). The gates carry about 0.55 pF, and the bypass could not be made several times larger. It loads the mirror input with the gate capacitance, and the mirror pole then lifts Q. At ff_hot, code 15, Q was 0.782 without the bypass, 0.809 with 0.35 pF and 0.838 with 0.6 pF (hand runs of the lp_ac deck, schematic). With 0.5 pF, Q was 0.827 and the peaking 1.44 dB. Four times the level-shift current did not help, because the loop without the bypass then peaked by 36 dB.
