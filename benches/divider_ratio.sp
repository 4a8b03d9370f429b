Divider ratio
.include ../blocks/divider.spice
.include ../blocks/wells.spice
.param vdd=1.0

* Storage node behind 10 ohm, divider with its wells
vbat bat 0 {vdd}
rbat bat vstore 10
xdut vstore vdiv 0 divider
xwells vstore vdiv xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 0 divider_wells

* Comparator input gates on vdiv, two 2 x 8 um units
cgate vdiv 0 60f

.control
op
let ratio = v(vstore) / v(vdiv)
let ratio_error_pct = 100 * abs(ratio / 6 - 1)
let idiv_na = -i(vbat) * 1e9
print ratio ratio_error_pct idiv_na
.endc
.end
