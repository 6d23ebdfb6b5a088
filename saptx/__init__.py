"""SAPTX transmitter lane: spiral, channel, measurement and lane-bench code."""
