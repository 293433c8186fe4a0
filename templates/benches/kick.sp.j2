* kick bench of the receptor: late ring of OUT after a charge kick
* ------------------------------------------------------------------
* kick.sp    late ring of OUT, dark to 100 nA
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/kick.sp.j2 and run
* by python3 -m rungm.kick, which puts the kit models and the receptor
* netlist, with a sense source in the emitter lead, in place of the
* include below, and writes the run times of each light condition,
* from that corner's own loop crossings, into kick_times.spice.
{%- set photo_kick = "0 1n 20u 100p 100p 9.9n 1e6" %}
{%- set out_kick   = "0 10u 20u 10p 10p 90p 1e6" %}
{%- set quiet      = "0 0 20u 10p 10p 90p 1e6" %}
.include ../cells/receptor.spice
.include kick_times.spice

* The default gmin of 1e-12 S across the reverse-biased junctions
* feeds about 1 pA into the base, the whole photocurrent at 1 pA.
.option gmin=1e-15

* The trapezoidal rule leaves the femtoampere emitter current of the
* dark run alternating from point to point, which would end that run
* on a low point, so Gear integration is used.
.option method=gear

VDD    vdd   0      {vdd}
IBIAS  vdd   ibias  {{ ibias_na }}n
IPH    photo 0      0
XDUT   vdd   0      out photo ibias receptor

* kicks and steps at 20 us, off until the runs below switch them on
IPHOTO 0     photo  pulse({{ quiet }})
IKICK  0     out    pulse({{ quiet }})
IDARK  0     photo  pulse({{ quiet }})
ISTEP  photo 0      pulse({{ quiet }})

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
shell rm -f kick_*.dat

* Every run is a tran without uic, so each one starts from its own
* operating point.  A run keeps only its ring window, which opens
* {{ wait_periods }} crossing periods after the kick and lasts {{ read_periods }}.

* emitter current with no photocurrent, the floor of the dark run
alter IPH dc = 0
op
let ie_floor = {{ floor_factor }} * i(v.xdut.vsense)
let floor_pa = 1e12 * ie_floor
echo "dark_floor_pa = $&floor_pa"
set ie_floor = $&ie_floor

* 10 fC into PHOTO, 1 nA for 10 ns
alter @IPHOTO[pulse] = [ {{ photo_kick }} ]
{%- for suffix, current in conditions %}
alter IPH dc = {{ '%g' % current }}
tran $&step_{{ suffix }} $&stop_{{ suffix }} $&start_{{ suffix }} $&step_{{ suffix }}
wrdata kick_photo_{{ suffix }}.dat v(out)
{%- endfor %}
alter @IPHOTO[pulse] = [ {{ quiet }} ]

* 1 fC onto OUT, 10 uA for 100 ps with edges
alter @IKICK[pulse] = [ {{ out_kick }} ]
{%- for suffix, current in conditions %}
alter IPH dc = {{ '%g' % current }}
tran $&step_{{ suffix }} $&stop_{{ suffix }} $&start_{{ suffix }} $&step_{{ suffix }}
wrdata kick_out_{{ suffix }}.dat v(out)
{%- endfor %}
alter @IKICK[pulse] = [ {{ quiet }} ]

* Dark run: IDARK cancels 10 nA of IPH from 20 us.  It ends at the
* first point where the emitter current is within {{ floor_factor }} times its
* value with no photocurrent, or at dark_limit, and then runs on
* through its ring window.
alter IPH dc = 10n
alter @IDARK[pulse] = [ 0 10n 20u 10n 10n 1e6 2e6 ]
stop when i(v.xdut.vsense) < $ie_floor
stop when time > $&dark_limit
tran $&step_dark $&dark_stop 0 $&step_dark
let points = length(time)
let dark_end = time[points - 1]
let dark_start = dark_end + {{ wait_periods }} * period_dark
let dark_close = dark_start + {{ read_periods }} * period_dark
delete all
stop when time > $&dark_close
resume
let points = length(time)
let dark_last = time[points - 1]
let dark_ie_pa = 1e12 * i(v.xdut.vsense)[points - 1]
echo "dark_end_s = $&dark_end"
echo "window_dark_start = $&dark_start"
echo "window_dark_stop = $&dark_close"
echo "dark_last_s = $&dark_last"
echo "dark_ie_end_pa = $&dark_ie_pa"
wrdata kick_dark.dat v(out)
delete all
alter @IDARK[pulse] = [ {{ quiet }} ]

* steps of a tenth of the photocurrent, for the overshoot
{%- for suffix, current in step_conditions %}
alter IPH dc = {{ '%g' % current }}
alter @ISTEP[pulse] = [ 0 {{ '%g' % (current / 10) }} 20u 10n 10n 1e6 2e6 ]
tran $&step_{{ suffix }} $&stop_{{ suffix }} 0 $&step_{{ suffix }}
wrdata kick_step_{{ suffix }}.dat v(out)
{%- endfor %}
alter @ISTEP[pulse] = [ {{ quiet }} ]

* Recovery from 1 nA to dark.  rungm.kick times the fall of OUT by
* 100 mV from 20 us, against its level at 19 us.
alter IPH dc = 1n
alter @IDARK[pulse] = [ 0 1n 20u 10n 10n 1e6 2e6 ]
tran 0.5u 5m 0 10u
wrdata kick_recovery.dat v(out)
alter @IDARK[pulse] = [ {{ quiet }} ]

* Buffer case: 1 fC onto OUT at 1 us, as the gate charge of a buffer
* enabled for a readout.  rungm.kick reads the kick and what is left
* after the readout settling window of 1.5 us.
alter @IKICK[pulse] = [ 0 10u 1u 10p 10p 90p 1e6 ]
{%- for name, current in [("dim", "160p"), ("bright", "1n")] %}
alter IPH dc = {{ current }}
tran 2n 3u 0 2n
wrdata kick_buffer_{{ name }}.dat v(out)
{%- endfor %}
.endc
.end
