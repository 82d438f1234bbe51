* Independent verification benches: the environments a cell under test sits in.
* Written by hand; shares nothing with the characteriser (tcl/char.tcl, spice.tcl).
* Each environment owns its supply source Vp, so the supply current of one
* cell instance can be integrated on its own (i(v.<inst>.vp)). The global
* parameter vdd comes from the corner include the driver writes.

* One input arc. Vin drives the switching input: a linear ramp 0 -> vdd at t0
* and back at t0+w, each ramp lasting tramp (the full 0-100% time; the driver
* converts the Liberty slew with the library's thresholds and derate).
* Voth holds the side input at the non-controlling value (vdd for a NAND).
* Cl is the output load.
.subckt env_arc in oth y p tramp=50p cl=5f t0=1n w=2n
Vp p 0 {vdd}
Vin in 0 PWL(0 0 {t0} 0 {t0+tramp} {vdd} {t0+w} {vdd} {t0+w+tramp} 0)
Voth oth 0 {vdd}
Cl y 0 {cl}
.ends env_arc

* A static input state, for leakage and the DC logic level.
.subckt env_static a en y p va=0 ven=0
Vp p 0 {vdd}
Va a 0 {va*vdd}
Ven en 0 {ven*vdd}
.ends env_static

* A function instance: inputs come from the shared vector sources; the output
* carries cl and, for the loaded-output swing cases, a resistor rl to ground
* (rh to vdd). Absent loads are 1 Tohm.
.subckt env_func y p cl=5f rl=1e12 rh=1e12
Vp p 0 {vdd}
Cl y 0 {cl}
Rl y 0 {rl}
Rh y p {rh}
.ends env_func
