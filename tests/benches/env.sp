* Independent verification benches: the environments a cell under test sits in.
* Written by hand; shares nothing with the characteriser (tcl/char.tcl, spice.tcl)
* or the loop's ring bench (tcl/codes.tcl). Any cell: the driver maps the
* cell's pins by name onto these nodes. Each environment but an output load
* owns its supply source Vp, so the supply current of one cell instance can be integrated on
* its own (i(v.<inst>.vp)). The global parameter vdd comes from the corner
* include the driver writes.

* One input edge. Vin drives the switching input from level s (0: ground,
* 1: vdd), where the simulation's DC operating point finds it, to the other
* level in a linear ramp at t0 lasting tramp (the full 0-100% time; the driver
* converts the Liberty slew with the library's thresholds and derate). Each
* edge of an arc has an instance of its own, so each starts from the DC state
* of its input's first level, as the Liberty says its figures do: floating
* inner nodes (a trim cell's disabled units) sit at their DC levels, not
* where an earlier edge left them. Cl is the output load. The side inputs sit
* on env_hold instances.
.subckt env_arc in y p tramp=50p cl=5f t0=1n s=0
Vp p 0 {vdd}
Vin in 0 PWL(0 {s*vdd} {t0} {s*vdd} {t0+tramp} {(1-s)*vdd})
Cl y 0 {cl}
.ends env_arc

* A side input held at a level: lvl 1 is vdd, 0 is ground. Its own source, so
* that the Miller charge it passes is not counted as supply energy.
.subckt env_hold h lvl=1
Vh h 0 {lvl*vdd}
.ends env_hold

* A static input state, for leakage and the DC logic level: the supply alone
* (the inputs sit on env_hold instances).
.subckt env_static p
Vp p 0 {vdd}
.ends env_static

* A function instance's output load (its supply is an env_static instance;
* inputs come from the shared vector sources): cl and, for the loaded-output
* swing cases, a resistor rl to ground (rh to the instance's supply p).
* Absent loads are 1 Tohm. One per output.
.subckt env_load y p cl=5f rl=1e12 rh=1e12
Cl y 0 {cl}
Rl y 0 {rl}
Rh y p {rh}
.ends env_load

* A flop's clock held at a level after one pulse (0 -> vdd -> 0 by 1 ns,
* then lvl): the state is what the data gave at the pulse, not whatever a
* DC operating point of a closed latch finds (the benches' arcs of a
* sequential cell start their edges at 1.5 ns).
.subckt env_clkinit h lvl=0
Vh h 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.6n {vdd} 0.65n 0 1.0n 0 1.05n {lvl*vdd})
.ends env_clkinit
