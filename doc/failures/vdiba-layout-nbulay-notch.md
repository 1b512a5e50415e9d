# Well ties against the generated nBuLay

The first drawing of vdiba drew each n-well as the outline of its devices and its ntap1, with the tie at the well's edge. The kit's deck generates nBuLay inside every well wider than 3 um, 1 um in from its edge, and joins it with the nBuLay that the ntap1 cell draws 0.24 um around its diffusion. Where the tie's nBuLay crossed the generated edge, the union left a notch narrower than 1 um, and drc reported 20 NBL.a errors, two at each of ten well ties in the PMOS row (signoff run of signoff/vdiba.toml, drc).

Every well now reaches 1.3 um beyond its devices, ties and tie strip, so the tie's nBuLay lies inside the generated one. Wells on different nets keep their devices 4.6 um apart, which leaves 2.0 um of p-well between them (NW.b1 needs 1.8 um). drc finds no error.
