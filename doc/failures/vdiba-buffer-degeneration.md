# Degenerated buffer pair

Krummenacher degeneration in the buffer's NMOS pair was tried to widen its linear range. With diode-connected loads the buffer's gain is already near one, and the degeneration cut it to about 0.5, so the loop lost most of its DC accuracy. It was dropped. The swing comes from the five-to-one ratio of tail to output branch alone.
