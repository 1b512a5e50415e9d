# Tie-ring via stacks off the drawing grid

The Metal1 to Metal4 stacks on the substrate-tie ring were first placed at an even division of the ring's length. That put 96 Metal2 and Metal3 shapes and 864 vias of each level off the 5 nm grid, and drc failed on the kit's Offgrid rules. The stack positions are now rounded to 10 nm, and drc finds no error (signoff run of signoff/capbank.toml, drc).
