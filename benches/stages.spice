keaprim balun stages, the bandwidth of the converter and of the buffer apart

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 10u
Vsource source 0 dc 0 ac 1
Csource source in 10p
Xdut vdd 0 iref in outp outn balun
Cload_p outp 0 500f
Cload_n outn 0 500f

.control
ac dec 1000 50meg 20g

* converter from in to op1 - on1, buffer from op1 - on1 to the outputs
let converter = db((v(xdut.op1) - v(xdut.on1)) / v(in))
let buffer = db((v(outp) - v(outn)) / (v(xdut.op1) - v(xdut.on1)))
let converter_db = converter[0]
let buffer_db = buffer[0]
echo "converter_db = $&converter_db"
echo "buffer_db = $&buffer_db"

let converter_target = converter_db - 3
let buffer_target = buffer_db - 3
meas ac converter_hz when converter=converter_target fall=1
meas ac buffer_hz when buffer=buffer_target fall=1
let converter_ghz = converter_hz / 1e9
let buffer_ghz = buffer_hz / 1e9
echo "converter_ghz = $&converter_ghz"
echo "buffer_ghz = $&buffer_ghz"
.endc

.end
