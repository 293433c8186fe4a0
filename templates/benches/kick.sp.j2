* kick bench of the receptor: recovery of OUT from a charge kick
* ------------------------------------------------------------------
* kick.sp    OUT recovery after 1 fC, two photocurrents
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/kick.sp.j2.
* A 1 fC kick (10 uA for 100 ps, edges included) stands in for the
* gate charge that a buffer puts on OUT when it is enabled.  The
* figures are the kick itself and what is left of it 1.5 us later,
* the plan's settling window.
.include ../cells/receptor.spice

VDD    vdd   0      {vdd}
IBIAS  vdd   ibias  {{ ibias_na }}n
IPH    photo 0      160p
XDUT   vdd   0      out photo ibias receptor
IKICK  0     out    pulse(0 10u 1u 10p 10p 90p 1)

.control
set num_threads = 1

* dim signal at 160 pA
tran 2n 3u 0 2n
meas tran before find v(out) at=0.99u
meas tran peak max v(out) from=1u to=1.1u
meas tran after find v(out) at=2.5u
let kick = 1e3 * (peak - before)
let left = 1e3 * (after - before)
echo "kick_dim_mv = $&kick"
echo "left_dim_mv = $&left"

* brighter reference at 1 nA
alter IPH dc = 1n
tran 2n 3u 0 2n
meas tran before find v(out) at=0.99u
meas tran peak max v(out) from=1u to=1.1u
meas tran after find v(out) at=2.5u
let kick = 1e3 * (peak - before)
let left = 1e3 * (after - before)
echo "kick_bright_mv = $&kick"
echo "left_bright_mv = $&left"
.endc
.end
