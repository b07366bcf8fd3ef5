# Model: the FLL closed on the dead zone's edge with ever narrower pulses (drill_core_model)

**Seen.** The real-number model's first PFD gave a pulse of width pfd_slope (|dt| - t_dz) for any error past
the dead zone, so the FLL could sit on the zone's edge with pulses of a few femtoseconds and never be quiet; the
logic's handover, which waits for quiet cycles, timed out in the model where the circuit would have gone quiet.

**Cause.** drill_pfd's output cannot make a pulse narrower than what gets through its rising-edge filter: its
unit bench gives widths of |dt| - 1.42 ns and a least |dt| of 1.52 ns at tt, so the narrowest pulse is about
0.1 ns wide, and an error just past the zone gives that pulse or none.

**Fix.** The model's pulse is PFD_WMIN_S + pfd_slope (|dt| - t_dz) past the zone (PFD_WMIN_S = 0.1 ns, a
constant of the model from drill_pfd's unit bench at tt, stated in the model's header until the parameter file
carries it).
