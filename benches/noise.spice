keaprim balun noise bench, differential output noise density at 500 MHz

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 10u
Vsource source 0 dc 0 ac 1
Csource source in 10p
Xdut vdd 0 iref in outp outn balun
Cload_p outp 0 500f
Cload_n outn 0 500f

.control
* one point at 500 MHz
noise v(outp, outn) vsource lin 1 500meg 500meg

* The spectrum is an amplitude density, V/rtHz, as long as sqrnoise is not
* set; the stand-in tests in tests/noise.test hold it to that.
let onoise_nv = 1e9 * onoise_spectrum
echo "onoise_nv = $&onoise_nv"
.endc

.end
