* ESPRA whole-circuit timing with the controller (shared by the benches that run it).
* Needs conditions.spice before it. The transient starts from the operating point with Iref on (the
* bias has started at t = 0). The loop's amplifier-assisted cell needs about 1 us of clocking before
* its first conversion is right (its integrator starts from the operating point: the first of 16
* conversions read 9 LSB low at ss_hot with reset released at 0.23 us, 1.6 LSB with 0.93 us). So
* RST_N is released 0.3 clock after the first rising edge at or after 1 us, at any clock rate, and the
* controller's synchroniser starts clock 0 of the first conversion three rising edges later: t0.
.include chip.spice
.param tstart={ceil(1u/tclk)*tclk}
.param t0={tstart + 3*tclk}
vrst RST_N 0 pwl(0 0 {tstart+0.3*tclk} 0 {tstart+0.3*tclk+1n} {dvdd})
* t0 as a node, for the decks' scripts
vtzero T0S 0 {t0}
* the controller (d_cosim): its instance line is written by `make cosim`
.include $ROOT/build/cosim/ctrl_instance.spice
