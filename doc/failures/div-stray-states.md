# Divider locked in a stray cycle

A plain twisted-ring feedback (f = not s4 for N = 8, not s3 for N = 6) was checked against every power-up state of the four stages before simulation. Some states fell into a two- or three-clock loop and never reached the wanted cycle, because the even-modulus twisted ring keeps its illegal states. The even moduli now use f = not(s4 and (s3 or not s2)), which keeps the wanted count and sends every stray state into the main cycle, and one gate with the n0 term serves all four moduli.
