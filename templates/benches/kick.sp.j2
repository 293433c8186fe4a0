* kick bench of the receptor: late ring of OUT after a charge kick
* ------------------------------------------------------------------
* kick.sp    late ring of OUT after kicks and a dark step
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/kick.sp.j2.
* signoff supplies the models, corner, temperature and vdd, and
* replaces the cell include with its own netlist.
{%- set currents = ["10p", "100p", "1n", "10n"] %}
{%- set photo_kick = "0 1n 20u 100p 100p 9.9n 1" %}
{%- set out_kick   = "0 10u 20u 10p 10p 90p 1" %}
{%- set dark_step  = "0 10n 20u 10n 10n 1 1" %}
{%- set quiet      = "0 0 20u 10p 10p 90p 1" %}
.include ../cells/receptor.spice

* The default gmin of 1e-12 S across the reverse-biased junctions
* feeds about 1 pA into the base, a tenth of the dimmest photocurrent.
.option gmin=1e-15

VDD    vdd   0      {vdd}
IBIAS  vdd   ibias  {{ ibias_na }}n
IPH    photo 0      10p
XDUT   vdd   0      out photo ibias receptor

* kicks at 20 us, off until the runs below switch them on
IPHOTO 0     photo  pulse({{ quiet }})
IKICK  0     out    pulse({{ quiet }})
IDARK  0     photo  pulse({{ quiet }})

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
shell rm -f kick_*.dat

* Every run is a tran without uic, so each one starts from its own
* operating point; only 200 to 300 us is kept and written.

* 10 fC into PHOTO, 1 nA for 10 ns
alter @IPHOTO[pulse] = [ {{ photo_kick }} ]
{%- for current in currents %}
alter IPH dc = {{ current }}
tran 0.2u 300u 200u 0.2u
wrdata kick_photo_{{ current }}.dat v(out)
{%- endfor %}
alter @IPHOTO[pulse] = [ {{ quiet }} ]

* 1 fC onto OUT, 10 uA for 100 ps with edges
alter @IKICK[pulse] = [ {{ out_kick }} ]
{%- for current in currents %}
alter IPH dc = {{ current }}
tran 0.2u 300u 200u 0.2u
wrdata kick_out_{{ current }}.dat v(out)
{%- endfor %}
alter @IKICK[pulse] = [ {{ quiet }} ]

* dark recovery: IDARK cancels 10 nA of IPH from 20 us
alter IPH dc = 10n
alter @IDARK[pulse] = [ {{ dark_step }} ]
tran 0.2u 300u 200u 0.2u
wrdata kick_dark.dat v(out)
alter @IDARK[pulse] = [ {{ quiet }} ]

* recovery from 1 nA to dark: time for OUT to fall by 100 mV
alter IPH dc = 1n
alter @IDARK[pulse] = [ 0 1n 20u 10n 10n 1 1 ]
tran 0.5u 5m 0 10u
meas tran start find v(out) at=19u
let level = start - 0.1
meas tran fall when v(out)=level fall=1
let recovery = 1e6 * (fall - 20u)
echo "recovery_1n_us = $&recovery"
alter @IDARK[pulse] = [ {{ quiet }} ]

* Buffer case: 1 fC onto OUT at 1 us, as the gate charge of a buffer
* enabled for a readout, and what is left after the readout settling
* window of 1.5 us.
alter @IKICK[pulse] = [ 0 10u 1u 10p 10p 90p 1 ]
{%- for name, current in [("dim", "160p"), ("bright", "1n")] %}
alter IPH dc = {{ current }}
tran 2n 3u 0 2n
meas tran before find v(out) at=0.99u
meas tran peak max v(out) from=1u to=1.1u
meas tran after find v(out) at=2.5u
let kick = 1e3 * (peak - before)
let left = 1e3 * (after - before)
echo "kick_{{ name }}_mv = $&kick"
echo "left_{{ name }}_mv = $&left"
{%- endfor %}
.endc
.end
