# Ceq after calibration on the same sample

The calibrate bench first measured Ceq with AC runs after the transient, the logic outputs replaced by fixed levels through alterparam and reset. Every AC run after the first analysis printed "mismatched XSPICE/co-simulator input counts: 4/0" from d_cosim.

Cause: the Icarus co-simulation cannot be loaded a second time in one ngspice process, so any later analysis finds the logic without ports.

Fix: Ceq is measured in the same transient. Once the idle currents are taken, the bench stops its clock, closes the reset switch as its access to t, holds cp stiff, and drives a 20 mV, 10 kHz sine at vrst. Y = I/V at t comes from one period of each segment, with the means removed, and the branch through R and the isolation switch is real, so Im(Y)/omega is Ceq.
