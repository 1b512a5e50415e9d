# Input pair too long

The bulk-driven pair was first 16u/2u. Its gm compressed at code 15, where the tail is 8.5 times that of code 0, and the f0 span fell short of the rows. The pair went to 32u/1u, which keeps it in weak inversion over the code range. The lp_ac run now gives 18.1 kHz at code 0 and 114.5 kHz at code 15 (schematic, tt).
