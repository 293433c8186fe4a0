* startup bench of the receptor: power-up from 0 V
* ------------------------------------------------------------------
* startup.sp    power-up at 1 pA and in the dark
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/startup.sp.j2 and run
* by python3 -m rungm.startup, which puts the kit models, the receptor
* netlist with VSENSE in the emitter lead, and the run's thermal
* voltage, photocurrent and dark time in place of the include below.
.include ../cells/receptor.spice
.option gmin=1e-15

* Trapezoidal integration rings from step to step on an emitter current
* of a few pA, so the transients use Gear.
.option method=gear

* The dc values set the operating point and the pwl sets the power-up.
VDD    vdd    0       dc {vdd}            pwl(0 0 10u {vdd})
IBIAS  vdd    ibias   dc {{ ibias_na }}n  pwl(0 0 10u {{ ibias_na }}n)
IPH    photo  0       0
XDUT   vdd    0       out photo ibias receptor

* current into PHOTO for the base capacitance
IBASE  0      photo   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point at full supply
alter IPH dc = $&photocurrent
op
let ie_dc = i(v.xdut.vsense)
echo "ie_dc = $&ie_dc"

* base capacitance at that point
alter @IBASE[acmag] = 1
ac lin 1 {{ '%g' % base_frequency }} {{ '%g' % base_frequency }}
wrdata startup_base.dat v(photo)
let cb = imag(1 / v(photo)) / (2 * pi * {{ '%g' % base_frequency }})
alter @IBASE[acmag] = 0

* Both power-ups use uic, which skips the operating point, so every node
* starts at 0 V along with VDD and IBIAS.

* power-up at the photocurrent, eight base time constants long
let stop = 8 * cb * thermal / photocurrent
let step = stop / 2000
tran $&step $&stop 0 $&step uic
wrdata startup_1p.dat i(v.xdut.vsense) v(vdd)

* power-up in the dark
alter IPH dc = 0
let step = dark_time / 2000
tran $&step $&dark_time 0 $&step uic
wrdata startup_dark.dat i(v.xdut.vsense) v(xdut.e) v(xdut.vref) v(xdut.g) v(vdd)
.endc
.end
