* wake bench of the ota: bias start-up from power-down
* ------------------------------------------------------------------
* wake.sp    supply current after EN rises, outputs held at VCM
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/wake.sp.j2.
* signoff supplies the models, corner, temperature and vdd, and
* replaces the cell include with its own netlist.
*
* The reset switches hold the outputs and inputs at VCM while the
* ota wakes, so sources hold them here.  The operating point with EN
* high is started from the running reference, because the reference
* also has a zero-current state; the transient from EN low must reach
* that current without help.  The switching spike at EN passes the
* running current at once, so the time is taken where the supply
* current last leaves its band.  A current that never settles is
* outside the band at the end of the run.
.include ../cells/ota.spice

VDD    vdd   0     {vdd}
VEN    en    0     dc {vdd} pulse(0 {vdd} {{ wake_edge_us }}u 10n 10n 1 2)
VCM    vcm   0     {{ vcm }}
VINP   inp   0     {{ vcm }}
VINN   inn   0     {{ vcm }}
VOUTP  outp  0     {{ vcm }}
VOUTN  outn  0     {{ vcm }}
XDUT   vdd   0     inp inn outp outn vcm en ota
.nodeset v(xdut.nb)={{ wake_nodeset.nb }} v(xdut.pb)={{ wake_nodeset.pb }}

.control
set num_threads = 1
op
let running = -1e6 * i(VDD)
echo "i_on_ua = $&running"

tran 1n {{ wake_stop_us }}u
let supply = -1e6 * i(VDD)
let away = abs(supply / op1.running - 1)
let outside = away gt {{ wake_band }}
let last = vecmax(time * outside)
meas tran final find supply at = {{ wake_stop_us }}u
let t_bias = 1e6 * (last - {{ wake_edge_us }}e-6)
echo "t_bias_us = $&t_bias"
let ratio = final / op1.running
echo "i_ratio = $&ratio"
.endc
.end
