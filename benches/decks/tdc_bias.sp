tdc bias operating point
.include header.sp
.include cells.sp

VDD VDD 0 {vdd}
XBIAS VDD 0 VDD VBP VBT bias
.op

.control
run
let vbt_v = v(vbt)
echo vbt_v = $&vbt_v
.endc
.end
