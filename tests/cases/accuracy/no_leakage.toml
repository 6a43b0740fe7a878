# The accuracy bounds without the [leakage] section
# Accuracy bounds of the specification for the checks that signoff does not make.
# A figure meets its bound when its error is within the relative bound or the absolute one, whichever is larger.

# model-scaled tables against direct runs at a held-out supply, worst point per arc class
[unseen_points]
relative_pct = 5.0
absolute_ps = 2.0

# a measured reason may widen one class of arcs, as one figure, to at most this multiple
[wider_bound]
max_factor = 2.0

# OpenSTA arrival against an ngspice run of the same chain
[timed_paths]
relative_pct = 10.0

# energy per operation, model against a simulated chain, within the fit's IC range
[eop]
relative_pct = 10.0
alphas = [1.0, 0.1]

# device fit, worst error in drain current over the declared window
[device_fit]
relative_pct = 10.0
