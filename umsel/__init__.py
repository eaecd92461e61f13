"""umsel: setup, hold, clock-to-Q and leakage tables for SG13G2 cells from ngspice."""
