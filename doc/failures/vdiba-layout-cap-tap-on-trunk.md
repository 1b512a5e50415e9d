# Capacitor Taps on Another Net's Trunk

With the larger bypass and cascode source capacitors, layout/vdiba.py stopped: the Metal4 lines of XPRN.f2 and gn met at x = 172.05 um, and those of XPRP.m and vss at 351.5 um. The capacitors are placed side by side about the input pair's centre, so every change of a MIM's size moves the quarter taps of the MIMs beside it. XCN1's gn tap and XCZB's vss tap then landed on the local trunks of the pseudo-resistors' inner nodes, which run under the capacitor row.

A plate tap that falls within one trunk pitch of another net's trunk now steps towards its MIM's centre, a trunk pitch at a time, until the lines clear. A tap that would have to pass the centre stops the script with an error. The layout drawn that way passes DRC and LVS (signoff run signoff/vdiba.toml), and the guard against passing the centre leaves the drawn geometry unchanged.
