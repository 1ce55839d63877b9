Minimum-size replica spreads the balance code
=============================================

The replica runs at about 80 uA/um so that its gate follows the triode over
the corners, which made it a 0.3 um by 0.13 um device. Its threshold mismatch
moves every tap together, and the 20-sample mismatch run at typical spread the
balance code from 9 to 21 (sigma 3 codes). The loop absorbs the shift, so
image rejection is unaffected, but the spare codes at the slow and fast
corners would not survive the same draw. The pin-fed stack that replaced it has a 5 um by
2.5 um lower device and a 12 um by 1.5 um upper device. Forty mismatch samples
at typical (four seeds of ten, schematic) spread the balance code from 13.5 to
16.9, with a sigma of 0.81 codes.
