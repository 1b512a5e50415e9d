# Q at Code 15 Above 0.85 at Fast Process, 1.08 V, 85 C, Low MIM

Q at code 15 was 0.8509 at ff, 1.08 V, 85 C with the low MIM corner (crossings run, vdiba and capbank extracted), against the limit of 0.85. At the locked fast-hot corner it was 0.849.

The cause, by analysis and not by a separate run, was the same lag that raised Q from 0.70 at code 0 to 0.82 at code 15 at tt. The mirror and buffer poles of each VDIBA add phase near f0 at the highest code, and the low MIM corner moves f0 up towards them, because Cf1 and Cf2 fall by 10% while the poles stay.

Fix: the cascode source capacitors of the note Mirror Input Pole at Code 15, made for the filter loop's phase margin, cancel most of the mirror's lag. The crossings run after that change gives Q at code 15 of 0.777 at the same crossing, and 0.773 at the locked fast-hot corner (CI run of signoff/biquad.toml).
