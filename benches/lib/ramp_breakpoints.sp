* =============================================================================
* ramp_breakpoints.sp    short steps through the supply ramp
* =============================================================================

* A corner every 50 ps to 2 ns holds every step through the 1 ns ramp at 50 ps.
* Without it, the kit register bench at ff and the model's standby deck stopped
* with 'timestep too small' in a bench buffer during the ramp.
vramp_steps ramp_steps 0 pwl(0 0 0.05n 0 0.1n 0 0.15n 0 0.2n 0 0.25n 0 0.3n 0 0.35n 0 0.4n 0
+ 0.45n 0 0.5n 0 0.55n 0 0.6n 0 0.65n 0 0.7n 0 0.75n 0 0.8n 0 0.85n 0 0.9n 0 0.95n 0 1n 0
+ 1.05n 0 1.1n 0 1.15n 0 1.2n 0 1.25n 0 1.3n 0 1.35n 0 1.4n 0 1.45n 0 1.5n 0 1.55n 0 1.6n 0
+ 1.65n 0 1.7n 0 1.75n 0 1.8n 0 1.85n 0 1.9n 0 1.95n 0 2n 0)
rramp_steps ramp_steps 0 1k
