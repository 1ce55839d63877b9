Detector output load returned to a diode
========================================

The detector output resistor was first returned to a diode-connected NMOS
carrying 10 uA. The diode added about 4 kohm of 1/gm in series, so the low-pass
time constant with the 1 pF hold reached about 8 ns and the extra gain drove
the output to the rail at the 100 mV tone.

The load is now an rppd divider from vdd with a Thevenin resistance of
4.5 kohm and an idle level near 0.5 V.
