* OTA block testbench
.include ../circuits/ota.sp

* supplies and reference
vvin vin_src 0 dc {vdd} pwl(0 0 1u {vdd})
rvin vin_src vin 20
vvout vout_src 0 dc 0.7 pwl(0 0 10u 0 12u 0.7)
rvout vout_src vout 100
vvref vref_src 0 {vref}
rref vref_src vref 10k

* feedback input, rewritten before the transient
vvfb vfb_src 0 dc {vref} pwl(0 0)
rfb vfb_src vfb 10k

* enable and boosted rail
* vboost follows EN to VIN, as the booster's rail does before the ring runs, and
* reaches 2 VIN 1 us after EN.
ven en_src 0 dc {vdd} pwl(0 0 3u 0 3.1u {vdd} 31u {vdd} 31.1u 0)
ren en_src en 1k
vvb vb_src 0 dc {2*vdd} pwl(0 0 3u 0 3.1u {vdd} 4u {vdd} 4.2u {2*vdd} 31u {2*vdd} 31.1u 0)
rvb vb_src vboost 10k

* sense leg of the power gate
xleg vssg_sense vboost 0 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 ad=52.2 as=52.2 pd=360.58 ps=360.58

* ring footers on VCTRL
xf1 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf2 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf3 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf4 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf5 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf6 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58

* vctrl forcing, open except in the output current tests
vforce force 0 0.35
rforce force vctrl 1e12

xota vout vfb vref vctrl vssg_sense vin en vboost 0 ota

* compensation network alone, for its values
vcomp cvc 0 dc 0 ac 1
xcompchk cvc ctap 0 0 ota_comp

.save v(vctrl) v(vout) v(vref) v(vin) i(vvout) i(vvin) i(vforce) i(vcomp)
.save v(xota.nb) v(xota.tail) v(xota.na) v(xota.nd) v(xota.low) v(xota.sg) v(xota.dnb)

* start the operating point near balance, away from a false poly resistor solution
* The compensation capacitor's node has no DC path but the poly resistor, whose
* voltage term overflows on a wild Newton step in the DC sweeps, so every node gets
* 1 Tohm to ground (under 1 pA here).
.nodeset v(vctrl)=0.35 v(xota.tap)=0.35 v(xota.xcomp.cz)=0.35 v(xota.nb)=0.35
.option rshunt=1e12

.control
set num_threads=1

* check the operating point
op
let op_nb = v(xota.nb)
let op_tail = v(xota.tail)
let op_na = v(xota.na)
let op_nd = v(xota.nd)
print op_nb op_tail op_na op_nd
let vr = v(vref)
let vd = v(vin)
set s_vr = "$&vr"
set s_vd = "$&vd"

* read the compensation values
ac dec 1 100 1meg
let ycomp = abs(i(vcomp))
meas ac y_low find ycomp at=100
meas ac y_high find ycomp at=1e6
let c_comp_pf = 1e12 * y_low / (2 * 3.14159265 * 100)
let r_zero_kohm = 1e-3 / y_high
let f_zero_khz = 1e6 / (2 * 3.14159265 * r_zero_kohm * c_comp_pf)
print c_comp_pf r_zero_kohm f_zero_khz

* center the fine sweep on the reference
let flo = $s_vr - 8m
let fhi = $s_vr + 8m
set s_flo = "$&flo"
set s_fhi = "$&fhi"

* sweep finely for the gain and the systematic offset
dc vvfb $s_flo $s_fhi 10u
meas dc vfb_a1 when v(vctrl)=0.17
meas dc vfb_a2 when v(vctrl)=0.13
meas dc vfb_b1 when v(vctrl)=0.37
meas dc vfb_b2 when v(vctrl)=0.33
meas dc vfb_c1 when v(vctrl)=0.62
meas dc vfb_c2 when v(vctrl)=0.58
meas dc vfb_bal when v(vctrl)=0.35
let gain_015 = 0.04 / (vfb_a2 - vfb_a1)
let gain_035 = 0.04 / (vfb_b2 - vfb_b1)
let gain_060 = 0.04 / (vfb_c2 - vfb_c1)
let offset_mv = 1000 * (vfb_bal - $s_vr)
print gain_015 gain_035 gain_060 offset_mv
set s_bal = "$&vfb_bal"

* hold vctrl at 0.35 V for the transconductance and the quiescent current
alter rforce 1
let glo = vfb_bal - 2m
let ghi = vfb_bal + 2m
set s_glo = "$&glo"
set s_ghi = "$&ghi"
dc vvfb $s_glo $s_ghi 0.1m
let iout = i(vforce)
let gm_curve = deriv(iout)
meas dc gm_at find gm_curve at=$s_bal
let gm_us = -1e6 * gm_at
meas dc iq_at find i(vvout) at=$s_bal
let iq_ua = -1e6 * iq_at
print gm_us iq_ua

* step the error with vctrl held, sourcing counts positive
let e20 = $s_vr - 0.02
let e50 = $s_vr - 0.05
let f20 = $s_vr + 0.02
let f50 = $s_vr + 0.05
set s_e20 = "$&e20"
set s_e50 = "$&e50"
set s_f20 = "$&f20"
set s_f50 = "$&f50"
alter vvfb dc = $s_e20
op
let isrc_20mv_na = 1e9 * i(vforce)
print isrc_20mv_na
alter vvfb dc = $s_f20
op
let isnk_20mv_na = -1e9 * i(vforce)
print isnk_20mv_na
alter vvfb dc = $s_e50
alter vforce dc = 0.5
op
let isrc_50mv_ua = 1e6 * i(vforce)
print isrc_50mv_ua
alter vvfb dc = $s_f50
alter vforce dc = 0.2
op
let isnk_50mv_ua = -1e6 * i(vforce)
print isnk_50mv_ua
alter rforce 1e12

* write the transient stimulus around the balance point
* VIN ramps with EN low, EN rises at 3 us with VOUT held at ground, VOUT comes up at
* 10 us, then the error steps by 100 mV and 50 mV each way, and EN falls at 31 us.
let up100 = $s_vr - 0.1
let dn100 = $s_vr + 0.1
let up50 = $s_vr - 0.05
let dn50 = $s_vr + 0.05
alter @vvfb[pwl] = [ 0 0 10u 0 12u $s_bal 13u $s_bal 13.05u $&dn100 17u $&dn100 17.05u $&up100 21u $&up100 21.05u $&dn100 25u $&dn100 25.05u $&up50 27u $&up50 27.05u $&dn50 29u $&dn50 29.05u $s_bal ]
tran 5n 42u

* check the hold while VIN ramps
meas tran vctrl_vin_ramp max v(vctrl) from=0 to=3u
let vctrl_vin_ramp_mv = 1000 * vctrl_vin_ramp

* time the release
meas tran t_rel02 when v(vctrl)=0.2 rise=1 td=3u
meas tran t_rel05 when v(vctrl)=0.5 rise=1 td=3u
meas tran t_rel06 when v(vctrl)=0.6 rise=1 td=3u
let release_rate = 0.3 / (t_rel05 - t_rel02) / 1e6
let release_t06_us = (t_rel06 - 3.05u) * 1e6
let lowmid = $s_vd / 2
meas tran t_handover when v(xota.low)=$&lowmid fall=1 td=9u
meas tran release_end_vout find v(vout) at=$&t_handover

* time the boosted slews
meas tran t_up02 when v(vctrl)=0.2 rise=1 td=17u
meas tran t_up05 when v(vctrl)=0.5 rise=1 td=17u
meas tran t_dn05 when v(vctrl)=0.5 fall=1 td=21u
meas tran t_dn02 when v(vctrl)=0.2 fall=1 td=21u
let slew_up = 0.3 / (t_up05 - t_up02) / 1e6
let slew_down = 0.3 / (t_dn02 - t_dn05) / 1e6

* read the output range at 50 mV of error
meas tran vctrl_max find v(vctrl) at=26.9u
meas tran vctrl_min find v(vctrl) at=28.9u

* check that the boost lets go, then measure sleep
meas tran sg_after min v(xota.sg) from=30u to=31u
meas tran dnb_after max v(xota.dnb) from=30u to=31u
meas tran iafter avg i(vvout) from=30u to=31u
let iafter_ua = -1e6 * iafter
meas tran ileak_out avg i(vvout) from=39u to=42u
meas tran ileak_in avg i(vvin) from=39u to=42u
meas tran vctrl_sleep max v(vctrl) from=39u to=42u
let vctrl_sleep_mv = 1000 * vctrl_sleep
meas tran t_hold when v(vctrl)=0.05 fall=last
let hold_us = (t_hold - 31.05u) * 1e6
let isleep_na = -1e9 * (ileak_out + ileak_in)
print vctrl_min vctrl_max vctrl_vin_ramp_mv release_rate release_t06_us release_end_vout slew_up slew_down sg_after dnb_after iafter_ua isleep_na vctrl_sleep_mv hold_us
.endc
.end
