# Capacitor tap beside a capacitor-input trunk

The capacitor plate taps of vdiba were placed at fixed quarters of each MIM's lower edge, and their Metal4 stubs run down beside the Metal4 trunks that join the QF-gate and capacitor-input tracks near the pair. After the wells of the pair were drawn 1.2 um closer together, the 0.4 um stub of the XCP top plate (gp) came within 0.09 um of the cin trunk. kit_rules.py reported it as a Metal4 wide-spacing violation, and a little more movement would have shorted the QF gate gp to the other capacitor input, cin (kit_rules.py on build/gds/vdiba.gds).

A plate tap whose net has a trunk under its MIM now sits on that trunk, the stubs are 0.3 um wide, and layout/vdiba.py stops with an error when two Metal4 lines that are not one line of one net come closer than 0.75 um. kit_rules.py, drc and lvs find no error.
