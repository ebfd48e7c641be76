* ESPRA whole-circuit timing with the controller (shared by the benches that run it).
* Needs conditions.spice before it. The transient starts from the operating point with Iref on, so
* the bias has started at t = 0 at any clock rate; RST_N is released at 2.3 tclk and the controller's
* synchroniser starts clock 0 of the first conversion at the third rising edge after that: t0 = 5 tclk.
.include chip.spice
.param t0={5*tclk}
vrst RST_N 0 pwl(0 0 {2.3*tclk} 0 {2.3*tclk+1n} {dvdd})
* the controller (d_cosim): its instance line is written by `make cosim`
.include $ROOT/build/cosim/ctrl_instance.spice
