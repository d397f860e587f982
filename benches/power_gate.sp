* Power gate testbench
.include ../circuits/power_gate.sp

.param fph={12e6*pow(vdd/0.4,4)}
.param swing=1.8
.param tph={1/fph}
.csparam vdd_set={vdd}

* feed the harvester rail
vsupply supply 0 {vdd}
rsupply supply vin 20
vvin vin vin_pin 0

* enable from 1 us to 6 us
ven en_src 0 pulse(0 {vdd} 0.95u 100n 100n 4.9u 20u)
ren en_src en 1k

* drive the complementary phases
vpha pha_src 0 pulse(0 {swing*vdd} 0 1n 1n {tph/2-1n} {tph})
vphb phb_src 0 pulse(0 {swing*vdd} {tph/2} 1n 1n {tph/2-1n} {tph})
rpha pha_src ph_a 2k
rphb phb_src ph_b 2k

* load the gated grounds
rring vin vssg_ring {(vdd-0.01)/10u}
rdrive vin vssg_drive {(vdd-0.01)/150u}
rsense vin vssg_sense {(vdd-0.001)/5u}
xpg en vin_pin ph_a ph_b vssg_ring vssg_drive vssg_sense 0 power_gate

* Hold a second copy enabled with still phases, so that its ring ground sees only the en-level leg.
vstart_supply start_vin 0 {vdd}
vstart start_ring 0 0.1
xstart start_vin start_vin 0 0 start_ring start_vin start_vin 0 power_gate

.save v(en) v(vin) v(xpg.vboost) v(xpg.vpump) v(xpg.top_a) v(vssg_ring) v(vssg_drive) v(vssg_sense) i(vsupply) i(vvin) i(vstart)
.tran 1n 10u

.control
run

* measure the boost
meas tran vin_v avg v(vin) from=4.8u to=5u
meas tran vboost_v find v(xpg.vboost) at=5u
meas tran vboost_peak max v(xpg.vboost)
meas tran top_peak max v(xpg.top_a)
let en_mid = vdd_set/2
let boost_level = 1.6*vin_v
meas tran t_en_rise when v(en)=$&en_mid rise=1
meas tran t_boost_up when v(xpg.vboost)=$&boost_level rise=1
let vboost_ratio = vboost_v/vin_v
let t_boost_us = (t_boost_up-t_en_rise)*1e6

* measure the drops at 5 us
meas tran drop_ring avg v(vssg_ring) from=4.8u to=5u
meas tran drop_drive avg v(vssg_drive) from=4.8u to=5u
meas tran drop_sense avg v(vssg_sense) from=4.8u to=5u
meas tran iin_run avg i(vvin) from=4.8u to=5u
let drop_ring_mv = drop_ring*1e3
let drop_drive_mv = drop_drive*1e3
let drop_sense_mv = drop_sense*1e3
let iin_run_ua = iin_run*1e6

* measure the en-level leg at 0.1 V
meas tran ring_start avg i(vstart) from=4.8u to=5u
let ring_start_ua = -ring_start*1e6

* measure the release and the sleep current
meas tran t_en_fall when v(en)=$&en_mid fall=1
meas tran t_gate_off when v(xpg.vboost)=0.05 fall=1 td=5.9u
meas tran vpump_sleep avg v(xpg.vpump) from=9.5u to=10u
meas tran vboost_sleep max v(xpg.vboost) from=8u to=10u
meas tran ileak avg i(vsupply) from=9.5u to=10u
meas tran iin_sleep avg i(vvin) from=9.5u to=10u
let gate_off_us = (t_gate_off-t_en_fall)*1e6
let ileak_ua = -ileak*1e6
let iin_sleep_ua = iin_sleep*1e6

print vboost_v vboost_ratio vboost_peak top_peak t_boost_us
print drop_ring_mv drop_drive_mv drop_sense_mv iin_run_ua ring_start_ua
print gate_off_us vboost_sleep vpump_sleep ileak_ua iin_sleep_ua
.endc
.end
