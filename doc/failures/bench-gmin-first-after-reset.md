# Searches Started by gmin Stepping, and reset

With noopiter added to the configuration's options, so that each operating point search starts with gmin stepping, three benches got slower or fell back where they had not:

- The headroom bench at tt fell back to the 1 ms transient 7 times (6 times at code 15 in its DC sweep, where the buffer jumps between its two DC states) and took 564 s, against 3 fallbacks and 348 s before (headroom runs of two clean-clone CI runs, vdiba extracted, tune_dac schematic).
- The model's VDIBA parameter runs, which start each analysis from the nodesets of their own operating point, took 42 to 57 s a code against about 10 s (model bench at ss_cold, same CI runs).
- A line `option noopiter=0` at the top of a deck's control section did not help. `reset`, which each analysis after `alterparam` needs, reads the options again, and the next search starts with gmin stepping again (a three-line deck, run outside the repository).

Fix: the headroom deck and the model's parameter deck set `option noopiter=0` after every `reset`. The headroom deck also runs a one-point sweep at the quiescent point before searching there, because a search starts from the state that the last analysis left, which was the end of the sweep at z = 1 V. In the next clean-clone CI run, headroom took 92 to 129 s a run and 260 s at tt, 1.08 V and -40 C, the only run with fallbacks (2, neither in the analyses that give its figures); the VDIBA parameter runs took about 9 s a code, and the model bench 78 to 114 s a corner.
