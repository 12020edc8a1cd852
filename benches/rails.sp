* ----------------------------------------------------------------------
* rails.sp  Supply current of the cells without logic
* ----------------------------------------------------------------------

Xtap   vdd_tap   0 idsel_tap_1
Xfill1 vdd_fill1 0 idsel_fill_1
Xfill2 vdd_fill2 0 idsel_fill_2

Vtap   vdd_tap   0 {vdd}
Vfill1 vdd_fill1 0 {vdd}
Vfill2 vdd_fill2 0 {vdd}

.control
op
let tap   = abs(i(Vtap))   * 1e9
let fill1 = abs(i(Vfill1)) * 1e9
let fill2 = abs(i(Vfill2)) * 1e9
echo "tap_idd_na = $&tap"
echo "fill_1_idd_na = $&fill1"
echo "fill_2_idd_na = $&fill2"
.endc

.end
