# Loop figures to the trips missed the other end's worst code

The first bandhold run with the trip rows took the loop figures at the lock point from the band's
curve with control points added at both monitor trips. Those points change the monotone cubic's
slope a little at the lock point, so at tt the worst code (800 MHz, band 13 trim 4 stored at 105 C)
gave 6.853 MHz and 45.27 deg to the trips against 6.896 MHz and 45.11 deg at the other end, and
the rows to the trips read better than the rows they should enclose.

The figures at the lock point are now taken from the same curve as the other end's figures, and
only the figures at the trips use the curve with the added points.
