"""OXSTEP flow machinery: sizing helpers, netlisting, ngspice runs, measurement,
DRC/LVS/PEX wrappers, the figure check and the unmet list."""
