# Wide buffer-tail switches raise ibuf at ff_hot

Widening the ibuf pass switches from 1u to 4u, to lower the supply at which the buffer tails settle at ss_cold, raised ibuf1 at code 0 and ff_hot from 129.8 to 138 nA (10% high). An on switch has its gate at vdd and its channel near 0.2 V, and at 85 C its gate current (2.6 nA into each side) flows into the pin. Each off switch added another 1.4 nA.

The switches were set to 2u, which keeps ibuf within 6% at code 0 and ff_hot and still lets the buffer tails settle below the supply at which the power-up detector releases.
