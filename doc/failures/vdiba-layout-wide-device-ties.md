# Ties beside wide devices

The first drawing of vdiba placed a substrate or well tie at the start of each row and each well, and another wherever the row had run 24 um without one. Several devices are wider than 40 um of diffusion (XBS1 82 um, XQTB 67 um, XBFT 53 um, XBS4 49 um), so their middles lay more than 20 um from any tie. kit_rules.py reported 7 LU.b violations on N+ diffusion, and drc reported 19 LU.a errors on P+ diffusion in the wells (kit_rules.py on build/gds/vdiba.gds, and signoff run of signoff/vdiba.toml, drc).

A tie strip now runs under every NMOS row and under every n-well, 0.6 um below the devices and joined to the row's or well's first tie in Metal1. No diffusion is further from a tie than the height of its row, so the check holds for any device width while no finger is wider than about 19 um. kit_rules.py and drc find no violation.
