keaprim balun op bench, supply ramp from 0 V against the operating point

Vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
Iref 0 iref dc 10u
Vsource source 0 dc 0
Csource source in 10p
Xdut vdd 0 iref in outp outn balun
Cload_p outp 0 500f
Cload_n outn 0 500f

.control
* agreement that the ramp check asks of the settled ramp
echo "tolerance_v = 0.005"
echo "tolerance_idd_pct = 1"

op
let op_x = v(xdut.x)
let op_vcm = v(xdut.vcm)
let op_op1 = v(xdut.op1)
let op_on1 = v(xdut.on1)
let op_tail_gate = v(xdut.tail_gate)
let op_vcas = v(xdut.vcas)
let op_idd_ma = -1000 * i(vdd)
echo "op_x = $&op_x"
echo "op_vcm = $&op_vcm"
echo "op_op1 = $&op_op1"
echo "op_on1 = $&op_on1"
echo "op_tail_gate = $&op_tail_gate"
echo "op_vcas = $&op_vcas"
echo "op_idd_ma = $&op_idd_ma"

tran 100n 60u
meas tran ramp_x find v(xdut.x) at=60u
meas tran ramp_vcm find v(xdut.vcm) at=60u
meas tran ramp_op1 find v(xdut.op1) at=60u
meas tran ramp_on1 find v(xdut.on1) at=60u
meas tran ramp_tail_gate find v(xdut.tail_gate) at=60u
meas tran ramp_vcas find v(xdut.vcas) at=60u
meas tran ramp_idd find i(vdd) at=60u
let ramp_idd_ma = -1000 * ramp_idd
echo "ramp_idd_ma = $&ramp_idd_ma"
.endc

.end
