# Thin-oxide switches leak into the tail pins and the timer

With sg13_lv_nmos code switches in the tail legs, itail1 read 27.7 nA at code 0 and tt against 26.7 nA. An off leg pulls the switch source to vss, so the switch sits at zero Vgs with the pin voltage across it, and a 1u thin-oxide NMOS then passes 0.2 nA at 27 C and about 10 nA at ff_hot. A longer channel did not help, because its threshold barely rises with length.

The same leakage stretched the power-up pulse. The thin-oxide discharge switch on the timer capacitor took about 10 nA at ff_hot from the 12.5 nA charge current, and the pulse grew to 70 to 85 us.

The tail switches and the discharge switch are now sg13_hv_nmos, which leaks about 4 pA at ff_hot. The tail switches are 10u wide to keep their Vgs, and therefore the lowest working supply, down.
