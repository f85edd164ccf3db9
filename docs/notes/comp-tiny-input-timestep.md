# comp: a 1 uV input stopped ngspice with 'timestep too small'

Seen (scratch deck of comp, tt, gear, reltol 1e-4, 0.5 ns step): the run stopped at the P2
edge for a 1 uV input.
Cause: the regeneration from a near-metastable start is stiff for the integrator settings.
Fix: the run completes with a 0.2 ns step, with trapezoidal integration, or with reltol 1e-3.
Below a few uV the decision follows the solver settings; that is the simulation's floor,
not the comparator's.
