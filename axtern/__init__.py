"""Ternary double pass-transistor standard cells for sky130A."""
