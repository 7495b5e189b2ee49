* step pacer: the time step stays near pace_step while v(pace_window) is 1

* ngspice keeps one step ceiling for a whole run, so a bench with a long idle takes a 1 ns ceiling
* and opens this window where the tank runs or collapses. The window's two corners are its only
* breakpoints, because ngspice drops the integration order to 1 at every breakpoint.

* each capacitor is driven with a third derivative of constant size, and its charge stays under
* chgtol, so gear's truncation-error control asks for the same step at every point of the window.
* The constant was fitted with ngspice 45 at reltol=1e-4 and trtol=7 (a request of 59 ps gave 59.0 ps).
* A step can run up to 7% over pace_step after the circuit's own error control has cut one,
* so a bench that must stay within 60 ps asks for 55 ps.
.param pace_period=1.2n
.param pace_swing={1.889e-16*pace_period*pace_period*pace_period/(pace_step*pace_step*pace_step*1e-15)}
.func pace_cubic(u) {u*u*u/6 - u*u/8 + 1/192}
.func pace_shape(x) {pace_cubic(x - floor(x))*(x - floor(x) < 0.5) - pace_cubic(x - floor(x) - 0.5)*(x - floor(x) >= 0.5)}

* two phases a quarter period apart, so one always holds the step while the other turns
bpace_a pace_a 0 v = pace_swing*v(pace_window)*pace_shape(time/pace_period)
bpace_b pace_b 0 v = pace_swing*v(pace_window)*pace_shape(time/pace_period + 0.25)
cpace_a pace_a 0 1f
cpace_b pace_b 0 1f
