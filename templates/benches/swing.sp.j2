* swing bench of the ota: transfer of the differential input
* ------------------------------------------------------------------
* swing.sp    open-loop output swing, 2 pF a side
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/swing.sp.j2.
* signoff supplies the models, corner, temperature and vdd, and
* replaces the cell include with its own netlist.  rungm verify ota
* reads swing.dat and the input pair's gm, which only the schematic
* names, so this bench is not one of signoff's.
*
* VID is split evenly about VCM, so INP = VCM + VID/2 and
* INN = VCM - VID/2.  The sweep runs in steps of {{ swing_step_uv }} uV
* to {{ swing_limit_mv }} mV either side, more than ten times the input
* at which the gain has fallen by 6 dB at any corner.
*
* The sweep is a ramp over {{ swing_ramp_s }} s rather than a dc sweep,
* because the kit's compatibility mode makes ngspice run its whole
* operating-point ladder at every dc point, about 0.1 s each.  The
* open-loop pole near 50 us lags the ramp by under 0.1 uV of input.
{%- set step_s = swing_ramp_s * swing_step_uv / (2000 * swing_limit_mv) %}
.include ../cells/ota.spice

VDD    vdd   0     {vdd}
VEN    en    0     {vdd}
VCM    vcm   0     {{ vcm }}
VID    vid   0     dc 0 pwl(0 -{{ swing_limit_mv }}m {{ swing_ramp_s }} {{ swing_limit_mv }}m)
EINP   inp   vcm   vid   0     0.5
EINN   inn   vcm   vid   0     -0.5
CLP    outp  0     {{ load_pf }}p
CLN    outn  0     {{ load_pf }}p
XDUT   vdd   0     inp inn outp outn vcm en ota

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option reltol=1e-5
tran {{ '%g' % step_s }} {{ swing_ramp_s }} 0 {{ '%g' % step_s }}
let input = v(vid)
setscale input
wrdata swing.dat v(outp) v(outn)

* gm of one input device at balance, for the schematic only
alter VID dc = 0
op
{%- set count = ota.fet.MIP.count %}
let gm = 1e6 * ({% for index in range(count) %}{{ " + " if index else "" }}@m.xdut.xmip{{ "_%d" % index if count > 1 else "" }}.msky130_fd_pr__nfet_01v8[gm]{% endfor %})
echo "gm_input_us = $&gm"
.endc
.end
