* openloop bench of the ota: differential gain with 2 pF a side
* ------------------------------------------------------------------
* openloop.sp    open-loop AC response of the ota
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/openloop.sp.j2.
* signoff supplies the models, corner, temperature and vdd, and
* replaces the cell include with its own netlist.  The post,
* python3 -m rungm.measure openloop, reads openloop.dat.
.include ../cells/ota.spice

VDD    vdd   0     {vdd}
VEN    en    0     {vdd}
VCM    vcm   0     {{ vcm }}
VINP   inp   0     {{ vcm }} ac 0.5
VINN   inn   0     {{ vcm }} ac 0.5 180
CLP    outp  0     {{ load_pf }}p
CLN    outn  0     {{ load_pf }}p
XDUT   vdd   0     inp inn outp outn vcm en ota

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
ac {{ openloop_sweep }}
wrdata openloop.dat v(outp) v(outn)

* ngspice's own reading at the lowest frequency, beside the post's
let differential = v(outp) - v(outn)
let lowest = db(differential[0])
echo "gain_lowest_db = $&lowest"
.endc
.end
