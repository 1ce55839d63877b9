Detector npn13G2 stops the calibration transient
================================================

The whole-circuit calibration transient with method=trap and the default
reltol stopped at 50 ns with "timestep too small" on an npn13G2 of the
detector pair, at typical with the 100 mV tone and at the fast corner with
both tones. The time is a falling clock edge, shortly after the first I
tracking phase has started. The same deck with reltol=1e-4 ran through that
edge (typical, 100 mV tone, stopped at 60 ns). The calibration bench now sets
reltol=1e-4 on its transient, and keeps method=trap with the 3 ps maximum
step.
