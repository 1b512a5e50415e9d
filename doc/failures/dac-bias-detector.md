# Power-up detector released before the bias was valid

The first detector compared a 0.15u-wide PMOS copy of the vcm replica current against 10.7 nA. At ff_hot on a 10 ms ramp it released the timer at 0.46 V, while the replica still carried about 20% of its current, and rst fell at that supply. The narrow copy carried several times its drawn share of the replica current. A second version, a PMOS stack at the replica density with an NMOS level diode, tripped at 0.40 V (ff_hot) to 0.75 V (ss_cold). Its two thresholds add, so it spread by 0.35 V over the corners, while the tail legs settle between 0.51 and 0.74 V, limited by the thick-oxide tail switches.

The detector is now a replica of the tail switch at about 100 times its current density, with a 37 nA sink, against a 25 nA PMOS share of iref. It follows the switch threshold, so it trips 0.09 to 0.12 V above the supply at which the slowest output settles, at 0.63 V (ff_hot) to 0.83 V (ss_cold).
