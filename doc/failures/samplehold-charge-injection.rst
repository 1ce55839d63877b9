Sample-and-hold charge injection and overlapping selects
========================================================

The hold switches are 16 um NMOS devices, and each one left about 12 mV of
channel charge and gate feedthrough on its 1 pF hold when it opened. The two
holds did not open in the same surroundings. The I switch opens on the edge
where the Q switch closes, and at the fast corner both conduct for a few tens
of picoseconds, so the detector output was pulled toward the old Q sample
while the I sample was still being taken. The Q switch opens on the edge where
auto-zero ends, and the comparator input gates, which sit at the detector
output during auto-zero, then shared their charge with holds that were 12 mV
lower. The hold difference came out 1.2 mV high at the fast corner with no
tone (exploration run of the resolution testbench at zero amplitude, schematic),
against a 0.1 dB signal of about 0.2 mV between the holds there at the 50 mV
tone.

Each hold now has a half-size dummy NMOS, shorted across the hold and driven by
the inverted select, which takes back the channel charge. Each switch gate is
charged through 10 kohm and discharged by an NMOS on the inverted select, so a
hold opens before the other closes. The same zero-amplitude run gives 0.12 mV
of hold difference. The resolution testbench at the fast corner (schematic)
then makes both 0.1 dB decisions right at both tones, but at the 50 mV tone
the worse decision has only 0.16 mV at the latch inputs, because about 0.19 mV
of offset is still left between the holds.
