* loop bench of the receptor: loop gain at the mirror gate
* ------------------------------------------------------------------
* loop.sp    double injection at g, dark to 100 nA
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/loop.sp.j2 and run
* by python3 -m rungm.loop, which puts the kit models and the receptor
* netlist, with the mirror gates moved onto g_probe, in place of the
* include below.
.include ../cells/receptor.spice
.option gmin=1e-15

VDD    vdd    0       {vdd}
IBIAS  vdd    ibias   {{ ibias_na }}n
IPH    photo  0       10p
XDUT   vdd    0       out photo ibias gdrive gload receptor_loop

* series voltage and shunt current injection
VPROBE gload  gdrive  dc 0 ac 1
IPROBE 0      gdrive  dc 0 ac 0

* current into PHOTO for the base capacitance
IBASE  0      photo   dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
{%- for suffix, current in conditions %}

* photocurrent {{ suffix }}
alter IPH dc = {{ '%g' % current }}
alter @VPROBE[acmag] = 1
alter @IPROBE[acmag] = 0
ac {{ loop_sweep }}
wrdata loop_{{ suffix }}_v.dat v(gdrive) v(gload) i(VPROBE)
alter @VPROBE[acmag] = 0
alter @IPROBE[acmag] = 1
ac {{ loop_sweep }}
wrdata loop_{{ suffix }}_i.dat v(gdrive) v(gload) i(VPROBE)
{%- endfor %}

* base capacitance at {{ base_current[0] }}, loop closed
alter IPH dc = {{ '%g' % base_current[1] }}
alter @IPROBE[acmag] = 0
alter @IBASE[acmag] = 1
ac lin 1 {{ '%g' % base_frequency }} {{ '%g' % base_frequency }}
wrdata {{ base_data }} v(photo)
.endc
.end
