# Q at Code 15 Above 0.85 at Fast Process, 1.08 V, 85 C, Low MIM

Q at code 15 is 0.8509 at ff, 1.08 V, 85 C with the low MIM corner (crossings run, vdiba and capbank extracted), against the limit of 0.85. At the locked fast-hot corner it is 0.849.

The cause, by analysis and not by a separate run, is the same lag that raises Q from 0.70 at code 0 to 0.82 at code 15 at tt. The mirror and buffer poles of each VDIBA add phase near f0 at the highest code, and the low MIM corner moves f0 up towards them, because Cf1 and Cf2 fall by 10% while the poles stay.

No fix has been made. The corner is outside the locked set, and the case is listed with the open items of the README.
