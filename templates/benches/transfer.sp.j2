* transfer bench of the receptor: OUT against photocurrent
* ------------------------------------------------------------------
* transfer.sp    DC transfer of the receptor, 10 pA to 10 nA
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/benches/transfer.sp.j2.
* signoff supplies the models, corner, temperature and vdd, and
* replaces the cell include with its own netlist.
.include ../cells/receptor.spice

VDD    vdd   0      {vdd}
IBIAS  vdd   ibias  {{ ibias_na }}n
IPH    photo 0      10p
XDUT   vdd   0      out photo ibias receptor
.option gmin=1e-15

.control
set num_threads = 1
shell rm -f transfer.dat

* three points a decade from 10 pA to 10 nA
let point = 0
while point < 10
  let current = 1e-11 * 10^(point / 3)
  alter IPH dc = $&current
  op
  let vout = v(out)
  echo "$&current $&vout" >> transfer.dat
  let point = point + 1
end
echo "points = $&point"

* supply at 1 nA, bias included
alter IPH dc = 1n
op
let supply = -1e9 * i(VDD)
echo "supply_1n_na = $&supply"
.endc
.end
