* supply bench of the ota: current enabled and powered down
* ------------------------------------------------------------------
* supply.sp    supply current with EN high and with EN low
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/supply.sp.j2.
* signoff supplies the models, corner, temperature and vdd, and
* replaces the cell include with its own netlist.
.include ../cells/ota.spice

VDD    vdd   0     {vdd}
VEN    en    0     {vdd}
VCM    vcm   0     {{ vcm }}
VINP   inp   0     {{ vcm }}
VINN   inn   0     {{ vcm }}
CLP    outp  0     {{ load_pf }}p
CLN    outn  0     {{ load_pf }}p
XDUT   vdd   0     inp inn outp outn vcm en ota

* The default gmin of 1e-12 S on every node would pass more current
* than the powered-down devices leak at 27 C.
.option gmin=1e-15

.control
set num_threads = 1
op
let active = -1e6 * i(VDD)
echo "i_active_ua = $&active"
let outcm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&outcm"

alter VEN dc = 0
op
let off = -1e9 * i(VDD)
echo "i_off_na = $&off"
.endc
.end
