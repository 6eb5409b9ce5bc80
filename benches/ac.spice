keaprim balun ac bench, balance, gain and bandwidth

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 10u
Vsource source 0 dc 0 ac 1
Csource source in 10p
Xdut vdd 0 iref in outp outn balun
Cload_p outp 0 500f
Cload_n outn 0 500f

.control
* errors over the band, 50 to 850 MHz in 10 MHz steps
ac lin 81 50meg 850meg

let phase = (ph(v(outp)) - ph(v(outn))) * 180 / pi + 180
let phase = phase - 360 * ceil((phase - 180) / 360)
let magnitude = 200 * (mag(v(outp)) - mag(v(outn))) / (mag(v(outp)) + mag(v(outn)))
let phase_err_deg = vecmax(abs(phase))
let mag_err_pct = vecmax(abs(magnitude))
echo "phase_err_deg = $&phase_err_deg"
echo "mag_err_pct = $&mag_err_pct"

* the same at the converter outputs, op1 non-inverting
let conv_phase = (ph(v(xdut.op1)) - ph(v(xdut.on1))) * 180 / pi + 180
let conv_phase = conv_phase - 360 * ceil((conv_phase - 180) / 360)
let conv_magnitude = 200 * (mag(v(xdut.op1)) - mag(v(xdut.on1))) / (mag(v(xdut.op1)) + mag(v(xdut.on1)))
let conv_phase_err_deg = vecmax(abs(conv_phase))
let conv_mag_err_pct = vecmax(abs(conv_magnitude))
echo "conv_phase_err_deg = $&conv_phase_err_deg"
echo "conv_mag_err_pct = $&conv_mag_err_pct"

* differential output over the input pin, and its upper 3 dB frequency
let gain = db((v(outp) - v(outn)) / v(in))
let gain_db = gain[0]
echo "gain_db = $&gain_db"

* vectors stay with their analysis, so the gain is carried as a variable
set gain_value = "$&gain_db"

ac dec 1000 50meg 20g
let gain = db((v(outp) - v(outn)) / v(in))
let target = $gain_value - 3
meas ac bw_hz when gain=target fall=1 from=50meg
let bw_ghz = bw_hz / 1e9
echo "bw_ghz = $&bw_ghz"
.endc

.end
