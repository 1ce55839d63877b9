Port-to-tap coupling in the first filter layout
===============================================

The first drawing of the filter ran all eight nets of a triode row (four
ports and four taps between triode and rppd) as Metal2 tracks 0.5 um apart
inside the devices, and carried them to spines 0.6 um apart in channels at the
cell edges, about 25 um from the array. Extracted, each tap node had about
100 fF, with 40 to 46 fF to its own port and 40 fF to the port of the opposite
branch (t1 to in). The core testbench gave 30.0 dB of Type-II image rejection
at typical against 58.4 dB on the schematic, and the pair level at the
detector fell by 3 dB.

The taps now leave each device downwards on their own Metal1 strip to tracks
below the row, and the ports keep the tracks over the devices, 0.9 um apart.
The spines of each branch sit beside the array at a pitch of 1.3 to 1.5 um,
and the ports reach the capacitors through a central channel. Each row turns
the order of its tracks by one place, so every net takes every track once.
The tap nodes fell to 31 to 33 fF in all, and the image rejection at typical
rose to 46.6 dB.
