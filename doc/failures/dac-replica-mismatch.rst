Minimum-size replica spreads the balance code
=============================================

The replica runs at about 80 uA/um so that its gate follows the triode over
the corners, which made it a 0.3 um by 0.13 um device. Its threshold mismatch
moves every tap together, and the 20-sample mismatch run at typical spread the
balance code from 9 to 21 (sigma 3 codes). The loop absorbs the shift, so
image rejection is unaffected, but the spare codes at the slow and fast
corners would not survive the same draw. A larger replica at the same density
costs string current in proportion, so it waits for the string current source
described in the note on the DAC string current.
