# Start-up transients stopped on a too small timestep

The start-up runs stopped with 'timestep too small' at the edges of the power-up pulse (ready rising, rst falling) at tt, ss and ff, with second-order gear. A tighter current tolerance moved the stop but did not remove it. The three start-up benches now run first-order gear (maxord=1), which passed every case tried, and each checks that its transient reached its end and otherwise stops with an error.
