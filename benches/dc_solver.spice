* ============================================================================
* dc_solver.spice    Solver settings of the DC benches
* ============================================================================
* signoff runs ngspice in HSPICE compatibility mode, where every point of a
* DC sweep is solved from scratch and most points need gmin stepping. Going
* straight to gmin stepping in large steps halves the sweep's time and moves
* the currents by less than 1e-6 of their value.
.option noopiter gminfactor=1000
