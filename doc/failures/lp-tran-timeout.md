# LP Transient Bench Past Its Time Limit

On the extracted vdiba and capbank, lp_tran had not finished after its 20 minute limit at any of the five corners in CI, so the two rows of the LP passband gain in transient gave no value. The bench drove the 5 kHz and 1 MHz tones together over 800 us, and the 1 MHz tone held the timestep at 20 ns over the whole record, some 40,000 steps of the extracted netlist.

Each tone now has its own run. The 5 kHz tone is read over one period from 100 to 300 us with 200 ns steps, and the 1 MHz tone over twenty periods from 10 to 30 us with 20 ns steps. The filter's time constant at code 8 is about 4 us, so both windows start well after it has settled. The bench takes 102 s at ff_hot and gives -0.04 dB of passband gain and -37.6 dB at 1 MHz (lp_tran run, ff_hot, vdiba and capbank extracted).
