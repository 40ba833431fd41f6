rail-to-rail current of the tap and the filler
vtap tap_vdd 0 {vdd}
xtap tap_vdd 0 olt_tap
vfill fill_vdd 0 {vdd}
xfill fill_vdd 0 olt_fill
.control
op
let tap_na = abs(i(vtap)) * 1e9
let fill_na = abs(i(vfill)) * 1e9
echo "tap_na = $&tap_na"
echo "fill_na = $&fill_na"
.endc
.end
