# Mirror level shift set by a threshold

The first NMOS mirror lifted each input device's drain above the mirror gates with a source follower, so the lift was one NMOS Vgs and moved with the threshold. At ss_cold it was 233 mV, the input devices kept 88 mV of source-drain voltage at rest and 8 mV at the negative peak of the 100 mV common-mode swing, and THD was -27.9 dB (thd run, schematic). At ff_hot the follower ran at -34 mV of Vgs and the mirror input sat at 54 mV at code 0, 1.8 UT.

The lift is now the difference of two NMOS Vgs that share one source node, a follower at 75 nA against a diode at 25 nA and 1.5 times its width, so the thresholds cancel. The mirrors also went to W/L of 0.1, whose own Vgs keeps the mirror input saturated at fast and hot without help from the lift. The lift reads 3 to 32 mV over the five corners and three codes (operating point of the filter, schematic), less than n UT ln 4.5 and lowest at fast and hot. Most of the loss comes from the follower's drain-induced barrier lowering, because its drain sits at vdd (3.0 mV at ff_hot against 8.4 mV at ff_hot_lowv, code 0). A longer follower and diode (L = 4 um) gave 37 to 62 mV but lifted Q at ff_hot, code 15, to 0.851, so the shorter pair was kept. At ss_cold the input devices now keep 141 mV (7.0 UT) over the whole record and THD is -44.4 dB (thd run, schematic, ss_cold). The mirror inputs keep at least 144 mV (4.7 UT) at ff_hot, code 0 (mirror_loop run, schematic).
