"""NLDM tables, constraints, power, leakage, pin capacitance, max_capacitance and grid refinement."""
