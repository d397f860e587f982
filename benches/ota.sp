* OTA block testbench
.include ../circuits/ota.sp

.param vdd=0.5 vref=0.35

* supplies and reference
vvin vin_src 0 {vdd}
rvin vin_src vin 20
vvout vout_src 0 dc 0.7 pwl(0 0.7 1 0.7)
rvout vout_src vout 100
vvref vref_src 0 {vref}
rref vref_src vref 10k

* feedback input: dc level plus 100 mV steps
vfbdc fb1 0 {vref}
vfbstep fb2 fb1 pwl(0 0 3u 0 3.1u -50m 8u -50m 8.1u 50m 13u 50m 13.1u -50m 18u -50m 18.1u 0)
rfb fb2 vfb 10k

* enable drops into sleep at 18 us
ven en 0 pulse({vdd} 0 18u 100n 100n 1 2)

* power gate stand-in, opened in sleep
* Its gate is a bench source at 1.2 V so that the sense ground stays within 2 mV
* of gnd at every corner, as the boosted power gate leg does.
vpg pg_gate 0 pulse(1.2 0 18u 100n 100n 1 2)
xpgate pg_drain pg_gate 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
rsg vssg_sense pg_drain 20

* vctrl forcing, open except in the output current tests
vforce force 0 0.6
rforce force vctrl 1e12

* ring starving headers, 1700 um in two halves (the model's widest bin is 1000 um)
xhdr1 vin vctrl vin vin sky130_fd_pr__pfet_01v8_lvt w=850 l=0.35 ad=246.5 as=246.5 pd=1700.58 ps=1700.58
xhdr2 vin vctrl vin vin sky130_fd_pr__pfet_01v8_lvt w=850 l=0.35 ad=246.5 as=246.5 pd=1700.58 ps=1700.58

xota vout vfb vref vctrl vssg_sense vin en 0 ota

.save v(vctrl) v(vref) v(vout) v(vssg_sense) i(vvout) i(vvin) i(vforce) v(vin_src) v(xota.nb) v(xota.tail)

.control
* check the operating point
op
let op_nb = v(xota.nb)
let op_tail = v(xota.tail)
print op_nb op_tail

* keep the levels that later plots need
let vr = v(vref)
let vd = v(vin_src)
let lo = vr - 0.06
let hi = vr + 0.06
let at_lo = vr - 0.05
let at_hi = vr + 0.05
let vtop = v(vout) - 0.1
let vhigh = v(vout) - 0.2
set s_vr = "$&vr"
set s_vd = "$&vd"
set s_lo = "$&lo"
set s_hi = "$&hi"
set s_atlo = "$&at_lo"
set s_athi = "$&at_hi"
set s_vtop = "$&vtop"
set s_vhigh = "$&vhigh"

* sweep for the output range and the gain near the ends
dc vfbdc $s_lo $s_hi 1m
meas dc vctrl_min find v(vctrl) at=$s_atlo
meas dc vctrl_max find v(vctrl) at=$s_athi
meas dc vfb_c when v(vctrl)=0.1
meas dc vfb_c2 when v(vctrl)=0.2
meas dc vfb_d2 when v(vctrl)=$s_vhigh
meas dc vfb_d when v(vctrl)=$s_vtop
meas dc vfb_mid when v(vctrl)=0.35
let gain_wide = (v(vout)[0] - 0.2) / (vfb_d - vfb_c)
let gain_low = 0.1 / (vfb_c2 - vfb_c)
let gain_high = 0.1 / (vfb_d - vfb_d2)
print gain_wide gain_low gain_high
let flo = vfb_mid - 5m
let fhi = vfb_mid + 5m
set s_flo = "$&flo"
set s_fhi = "$&fhi"

* sweep finely for the gain and the systematic offset
dc vfbdc $s_flo $s_fhi 20u
meas dc vfb_a when v(vctrl)=0.3
meas dc vfb_b when v(vctrl)=0.4
meas dc vfb_bal when v(vctrl)=0.35
let gain = 0.1 / (vfb_b - vfb_a)
let offset_mv = 1000 * (vfb_bal - $s_vr)
print gain offset_mv
set s_bal = "$&vfb_bal"

* hold vctrl at 0.35 V and step the error
alter rforce 1k
alter vforce dc = 0.35
alter vfbdc dc = $s_bal
op
let ivout_bal = -i(vvout)
set s_ivb = "$&ivout_bal"
let vfb_set = $s_vr + 0.05
alter vfbdc dc = $&vfb_set
op
let isrc50_ua = 1e6 * i(vforce)
print isrc50_ua
let ifast_ua = 1e6 * (-i(vvout) - $s_ivb) - isrc50_ua
print ifast_ua
let vfb_set = $s_vr + 0.02
alter vfbdc dc = $&vfb_set
op
let isrc20_ua = 1e6 * i(vforce)
print isrc20_ua
let vfb_set = $s_vr - 0.02
alter vfbdc dc = $&vfb_set
op
let isnk20_ua = -1e6 * i(vforce)
print isnk20_ua
let vfb_set = $s_vr - 0.05
alter vfbdc dc = $&vfb_set
op
let isnk50_ua = -1e6 * i(vforce)
print isnk50_ua

* force vctrl for the shunt current, error at zero
alter vfbdc dc = $s_bal
alter vforce dc = 0.15
op
let ivout_low = -i(vvout)
set s_ivl = "$&ivout_low"
alter vforce dc = 0.3
op
let ishunt_off_ua = 1e6 * (-i(vvout) - $s_ivl)
print ishunt_off_ua
alter vforce dc = 0.6
op
let ishunt_ua = 1e6 * (-i(vvout) - $s_ivl)
print ishunt_ua
alter rforce 1e12

* run the steps and the sleep entry
tran 20n 40u
meas tran iq avg i(vvout) from=1.5u to=3u
let iq_ua = -1e6 * iq
meas tran vctrl_rest avg v(vctrl) from=2.5u to=3u
meas tran vctrl_low avg v(vctrl) from=7.5u to=8u
meas tran vctrl_high avg v(vctrl) from=12.5u to=13u
meas tran t_up_a when v(vctrl)=0.2 rise=1 td=8u
meas tran t_up_b when v(vctrl)=0.5 rise=1 td=8u
meas tran t_dn_a when v(vctrl)=0.5 fall=1 td=13u
meas tran t_dn_b when v(vctrl)=0.2 fall=1 td=13u
let slew_up = 0.3 / (t_up_b - t_up_a) / 1e6
let slew_down = 0.3 / (t_dn_b - t_dn_a) / 1e6
let delay_up_us = (t_up_a - 8.05u) * 1e6
let delay_down_us = (t_dn_a - 13.05u) * 1e6
meas tran iout_peak min i(vvout) from=3u to=18u
let ivout_peak_ua = -1e6 * iout_peak
meas tran vctrl_sleep avg v(vctrl) from=36u to=40u
meas tran ileak_out avg i(vvout) from=36u to=40u
meas tran ileak_in avg i(vvin) from=36u to=40u
let ileak_sleep_ua = -1e6 * (ileak_out + ileak_in)
meas tran vsense_max max v(vssg_sense) from=1u to=17u
print iq_ua slew_up slew_down delay_up_us delay_down_us ivout_peak_ua ileak_sleep_ua

* ramp vout up from zero, the divided output following
* The start-up pull-down alone must hold vctrl while vout is below vin.
alter @vvout[pwl] = [ 0 0 20u 0.7 ]
alter vfbdc dc = 0
alter @vfbstep[pwl] = [ 0 0 20u 0.35 ]
alter @ven[pulse] = [ $s_vd 0 1 100n 100n 1 2 ]
alter @vpg[pulse] = [ 1.2 0 1 100n 100n 1 2 ]
tran 20n 20u
let t_vin = 20u * $s_vd / 0.7
meas tran vctrl_ramp_max max v(vctrl) from=0 to=$&t_vin
.endc
.end
