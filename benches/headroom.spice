keaprim balun headroom, Vds against Vdsat of one finger of every device

Vdd vdd 0 dc {vdd}
Iref 0 iref dc 10u
Vsource source 0 dc 0
Csource source in 10p
Xdut vdd 0 iref in outp outn balun
Cload_p outp 0 500f
Cload_n outn 0 500f

.control
op

* tail drains
let converter_tail_drain = v(xdut.x)
let buffer_tail_drain = v(xdut.buffer_tail)
echo "converter_tail_drain = $&converter_tail_drain"
echo "buffer_tail_drain = $&buffer_tail_drain"

* devices, pFET values as magnitudes
let m1_vds = abs(@m.xdut.xconverter.xa1.msky130_fd_pr__nfet_01v8_lvt[vds])
let m1_vdsat = abs(@m.xdut.xconverter.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m1_vds = $&m1_vds"
echo "m1_vdsat = $&m1_vdsat"
let m2_vds = abs(@m.xdut.xconverter.xb1.msky130_fd_pr__nfet_01v8_lvt[vds])
let m2_vdsat = abs(@m.xdut.xconverter.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m2_vds = $&m2_vds"
echo "m2_vdsat = $&m2_vdsat"
let m4_vds = abs(@m.xdut.xbuffer.xa1.msky130_fd_pr__nfet_01v8_lvt[vds])
let m4_vdsat = abs(@m.xdut.xbuffer.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m4_vds = $&m4_vds"
echo "m4_vdsat = $&m4_vdsat"
let m5_vds = abs(@m.xdut.xbuffer.xb1.msky130_fd_pr__nfet_01v8_lvt[vds])
let m5_vdsat = abs(@m.xdut.xbuffer.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m5_vds = $&m5_vds"
echo "m5_vdsat = $&m5_vdsat"
let converter_tail_vds = abs(@m.xdut.xbias.xtail_converter.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let converter_tail_vdsat = abs(@m.xdut.xbias.xtail_converter.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "converter_tail_vds = $&converter_tail_vds"
echo "converter_tail_vdsat = $&converter_tail_vdsat"
let converter_tail_cascode_vds = abs(@m.xdut.xbias.xtail_converter.xcascode_out1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let converter_tail_cascode_vdsat = abs(@m.xdut.xbias.xtail_converter.xcascode_out1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "converter_tail_cascode_vds = $&converter_tail_cascode_vds"
echo "converter_tail_cascode_vdsat = $&converter_tail_cascode_vdsat"
let buffer_tail_vds = abs(@m.xdut.xbias.xtail_buffer.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let buffer_tail_vdsat = abs(@m.xdut.xbias.xtail_buffer.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "buffer_tail_vds = $&buffer_tail_vds"
echo "buffer_tail_vdsat = $&buffer_tail_vdsat"
let buffer_tail_cascode_vds = abs(@m.xdut.xbias.xtail_buffer.xcascode_out1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let buffer_tail_cascode_vdsat = abs(@m.xdut.xbias.xtail_buffer.xcascode_out1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "buffer_tail_cascode_vds = $&buffer_tail_cascode_vds"
echo "buffer_tail_cascode_vdsat = $&buffer_tail_cascode_vdsat"
let tail_reference_vds = abs(@m.xdut.xbias.xtail_buffer.xin_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let tail_reference_vdsat = abs(@m.xdut.xbias.xtail_buffer.xin_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "tail_reference_vds = $&tail_reference_vds"
echo "tail_reference_vdsat = $&tail_reference_vdsat"
let tail_reference_cascode_vds = abs(@m.xdut.xbias.xtail_buffer.xcascode_in_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let tail_reference_cascode_vdsat = abs(@m.xdut.xbias.xtail_buffer.xcascode_in_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "tail_reference_cascode_vds = $&tail_reference_cascode_vds"
echo "tail_reference_cascode_vdsat = $&tail_reference_cascode_vdsat"
let pfet_diode_vds = abs(@m.xdut.xbias.xsource.xin_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let pfet_diode_vdsat = abs(@m.xdut.xbias.xsource.xin_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pfet_diode_vds = $&pfet_diode_vds"
echo "pfet_diode_vdsat = $&pfet_diode_vdsat"
let pfet_tail_feed_vds = abs(@m.xdut.xbias.xsource.xout1_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let pfet_tail_feed_vdsat = abs(@m.xdut.xbias.xsource.xout1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pfet_tail_feed_vds = $&pfet_tail_feed_vds"
echo "pfet_tail_feed_vdsat = $&pfet_tail_feed_vdsat"
let pfet_cascode_feed_vds = abs(@m.xdut.xbias.xsource.xout2_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let pfet_cascode_feed_vdsat = abs(@m.xdut.xbias.xsource.xout2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pfet_cascode_feed_vds = $&pfet_cascode_feed_vds"
echo "pfet_cascode_feed_vdsat = $&pfet_cascode_feed_vdsat"
let reference_diode_vds = abs(@m.xdut.xbias.xreference.xin_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let reference_diode_vdsat = abs(@m.xdut.xbias.xreference.xin_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "reference_diode_vds = $&reference_diode_vds"
echo "reference_diode_vdsat = $&reference_diode_vdsat"
let reference_pfet_pull_vds = abs(@m.xdut.xbias.xreference.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let reference_pfet_pull_vdsat = abs(@m.xdut.xbias.xreference.xout1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "reference_pfet_pull_vds = $&reference_pfet_pull_vds"
echo "reference_pfet_pull_vdsat = $&reference_pfet_pull_vdsat"
let reference_vcm_pull_vds = abs(@m.xdut.xbias.xreference.xout2_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let reference_vcm_pull_vdsat = abs(@m.xdut.xbias.xreference.xout2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "reference_vcm_pull_vds = $&reference_vcm_pull_vds"
echo "reference_vcm_pull_vdsat = $&reference_vcm_pull_vdsat"
let cascode_bias_diode_vds = abs(@m.xdut.xbias.xcascode_bias.xin_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let cascode_bias_diode_vdsat = abs(@m.xdut.xbias.xcascode_bias.xin_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "cascode_bias_diode_vds = $&cascode_bias_diode_vds"
echo "cascode_bias_diode_vdsat = $&cascode_bias_diode_vdsat"
.endc

.end
