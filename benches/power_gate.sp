* Power gate and gate booster
.include ../circuits/power_gate.sp
.param vdd=0.5
.param fph={vdd < 0.45 ? 3e6 : vdd < 0.55 ? 10e6 : 30e6}
.param tph={1/fph}
.param ton=0.5u toff=8u tstop=12u
.param tring={ton+100n}
.csparam vdd_set={vdd}
.csparam tph_set={tph}
.csparam ton_set={ton}
.csparam toff_set={toff}
.csparam tstop_set={tstop}
.csparam tring_set={tring}

* harvester behind 20 ohm, enable behind 10 kohm
vsupply supply 0 {vdd}
rsupply supply vin 20
ven en_src 0 pwl(0 0 {ton} 0 {ton+100n} {vdd} {toff} {vdd} {toff+100n} 0)
ren en_src en 10k

* Stand in for the ring: two complementary phases from 0 to 1.7 VIN with 10 ns
* edges behind 2 kohm. They start at EN and stop near VIN when EN falls.
vgate gate 0 pwl(0 0 {tring} 0 {tring+10n} 1 {toff+100n} 1 {toff+110n} 0)
vclk clk 0 pulse(0 1 {tring} 10n 10n {tph/2-10n} {tph})
bpha pha_src 0 v={vdd}*(1-v(gate))+{1.7*vdd}*v(clk)*v(gate)
bphb phb_src 0 v={vdd}*(1-v(gate))+{1.7*vdd}*(1-v(clk))*v(gate)
rpha pha_src ph_a 2k
rphb phb_src ph_b 2k

* Load the gated grounds from VIN with sinks that fold back below 0.1 V of
* headroom. The drive sink runs 1 mA peaks once a period, 150 uA on average.
vpulse drive_pulse 0 pulse(0 1 {tring+0.05*tph} {0.05*tph} {0.05*tph} {0.1*tph} {tph})
bring vin vssg_ring i=5u*v(gate)*min(1, max(v(vin)-v(vssg_ring), 0)/0.1)
bdrive vin vssg_drive i=1m*v(drive_pulse)*v(gate)*min(1, max(v(vin)-v(vssg_drive), 0)/0.1)
bsense vin vssg_sense i=3u*v(gate)*min(1, max(v(vin)-v(vssg_sense), 0)/0.1)

* hold every gated ground near VIN when its sink is off
rhold_ring vin hold_ring 1meg
vhold_ring hold_ring vssg_ring 0
rhold_drive vin hold_drive 1meg
vhold_drive hold_drive vssg_drive 0
rhold_sense vin hold_sense 1meg
vhold_sense hold_sense vssg_sense 0

* The OTA start-up release draws from the boosted gate in proportion to it,
* 1 uA at 2 VIN. It is cut when EN falls, so that it does not help the release.
bboost vboost 0 i=1u*v(gate)*max(v(vboost), 0)/(2*{vdd})

vpg vin pg_vin 0
xpg en pg_vin ph_a ph_b vssg_ring vssg_drive vssg_sense vboost 0 power_gate

.save v(en) v(vin) v(vboost) v(ph_a) v(pha_src) v(vssg_ring) v(vssg_drive) v(vssg_sense)
+ i(vpg) i(vhold_ring) i(vhold_drive) i(vhold_sense) i(vsupply)
.tran 0.5n {tstop}

.control
run

* measure the boost while running
let run_from = toff_set-1u
meas tran vin_v avg v(vin) from=$&run_from to=$&toff_set
meas tran vboost_v avg v(vboost) from=$&run_from to=$&toff_set
meas tran vboost_low min v(vboost) from=$&run_from to=$&toff_set
let vboost_ratio = vboost_v/vin_v
let en_mid = vdd_set/2
let boost_level = 1.7*vin_v
meas tran t_en_rise when v(en)=$&en_mid rise=1
let t_1us = t_en_rise+1u
meas tran vboost_1us find v(vboost) at=$&t_1us

* Take the first sample above 1.7 VIN from vectors, so that a boost that never
* gets there reports boost_reached = 0 and the whole window instead of failing
* the run. The release below is measured the same way.
let boost_time = time+(v(vboost) lt boost_level)
meas tran t_boost min boost_time from=$&t_en_rise to=$&toff_set
let boost_reached = t_boost lt 1
let rise_us = ((t_boost-t_en_rise)*boost_reached+(toff_set-t_en_rise)*(1-boost_reached))*1e6

* measure the leg drops and the booster current while running
meas tran ring_avg avg v(vssg_ring) from=$&run_from to=$&toff_set
meas tran drive_avg avg v(vssg_drive) from=$&run_from to=$&toff_set
meas tran drive_peak max v(vssg_drive) from=$&run_from to=$&toff_set
meas tran sense_avg avg v(vssg_sense) from=$&run_from to=$&toff_set
meas tran booster_avg avg i(vpg) from=$&run_from to=$&toff_set
let drop_ring_mv = ring_avg*1e3
let drop_drive_mv = drive_avg*1e3
let drop_drive_peak_mv = drive_peak*1e3
let drop_sense_mv = sense_avg*1e3
let booster_ua = booster_avg*1e6

* measure the charge that one rising phase edge delivers into the booster
let edge_count = floor((run_from-tring_set)/tph_set)
let edge_from = tring_set+edge_count*tph_set
let edge_to = edge_from+tph_set/2
let phase_current = (v(pha_src)-v(ph_a))/2000
meas tran phase_charge integ phase_current from=$&edge_from to=$&edge_to
let phase_load_ff = phase_charge/(1.7*vdd_set)*1e15

* measure the release after EN falls
meas tran t_en_fall when v(en)=$&en_mid fall=1
let release_time = time+(v(vboost) gt 0.05)
meas tran t_release min release_time from=$&t_en_fall to=$&tstop_set
let released = t_release lt 1
let fall_us = ((t_release-t_en_fall)*released+(tstop_set-t_en_fall)*(1-released))*1e6

* measure the sleep current in the operating point before EN, and again at the end
let sleep_to = ton_set-0.1u
meas tran sleep_booster avg i(vpg) from=0 to=$&sleep_to
meas tran sleep_ring avg i(vhold_ring) from=0 to=$&sleep_to
meas tran sleep_drive avg i(vhold_drive) from=0 to=$&sleep_to
meas tran sleep_sense avg i(vhold_sense) from=0 to=$&sleep_to
let end_from = tstop_set-0.5u
meas tran end_booster avg i(vpg) from=$&end_from to=$&tstop_set
let hold_current = i(vhold_ring)+i(vhold_drive)+i(vhold_sense)
meas tran end_legs avg hold_current from=$&end_from to=$&tstop_set
meas tran vboost_sleep max v(vboost) from=$&end_from to=$&tstop_set
let sleep_booster_ua = sleep_booster*1e6
let sleep_ring_ua = sleep_ring*1e6
let sleep_drive_ua = sleep_drive*1e6
let sleep_sense_ua = sleep_sense*1e6
let sleep_legs_ua = sleep_ring_ua+sleep_drive_ua+sleep_sense_ua
let sleep_ua = sleep_booster_ua+sleep_legs_ua
let sleep_end_ua = (end_booster+end_legs)*1e6

print vin_v vboost_v vboost_low vboost_ratio vboost_1us boost_reached rise_us
print drop_ring_mv drop_drive_mv drop_drive_peak_mv drop_sense_mv booster_ua phase_load_ff
print released fall_us vboost_sleep sleep_end_ua
print sleep_ua sleep_booster_ua sleep_ring_ua sleep_drive_ua sleep_sense_ua
.endc
.end
