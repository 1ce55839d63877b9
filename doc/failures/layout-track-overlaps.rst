Overlapping tracks in the filter layout
=======================================

Two slips in the placement gave shorts that LVS reported as merged ports.
The track from the gate decoupling cmim to the gate spine ran at the same
height as the vss track of a dummy cmim (gate shorted to vss), and later the
track from a centre bias resistor to the centre spine did the same with the
lower dummy row (centre shorted to vss). Every track in the script is a
horizontal Metal2 piece from its pins to its spine, so two tracks whose
heights differ by less than a track width and whose spans overlap are one
net. The fix in both cases was to move the offending track by a few microns.
KLayout's DRC cannot see such a short, only LVS can, so LVS is run after
every move.
