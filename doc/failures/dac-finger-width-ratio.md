# Unequal finger widths miss the itail1/itail2 ratio

itail1 must be 0.83 of itail2 within 2%. Setting the ratio with finger widths of 0.5u and 0.6u at equal length gave 0.854 at tt, 0.795 at ss_cold and 0.898 at ff_hot. The narrower finger carries more current per width, and the size of that effect changes with process and temperature, so no width pair holds the ratio at every corner.

Both tails were built from one finger geometry instead, five fingers a unit for itail1 and six for itail2. The ratio then reads 0.8334 at every code and corner.
