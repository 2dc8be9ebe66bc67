"""Output devices: I-V sweeps and drain capacitance (sweep), R_switch (rswitch),
and the transient solver with its ngspice check (solver)."""
