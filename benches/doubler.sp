* Doubler output, plate swing, switch drive and backflow
.include ../circuits/doubler.sp
.param vdd=0.4
.param fsel=0
.param vfull=0.6
.param vslow=0.3
.param vstop=0.1

* phase frequency from the supply: 3 MHz at 0.4 V, 10 MHz at 0.5 V, 30 MHz at 0.6 V
.param fph={fsel > 0 ? fsel : (vdd < 0.425 ? 3e6 : (vdd < 0.55 ? 10e6 : 30e6))}
.param period={1/fph}
.param edge={0.015*period}
.param swing={1.7*vdd}

* throttled phases a thousand times slower, as the ring runs on the same footers
.param slow={1000*period}
.param slow_edge={0.015*slow}

* fast segments of thirty and ten periods, then two of six slow ones, the last five or three measured
* The first segment starts from the operating point with the bootstrap capacitors empty.
.param t1={30*period}
.param t2={40*period}
.param t3={t2+6*slow}
.param t4={t3+6*slow}
.param m1={t1-5*period}
.param m2={t2-5*period}
.param m3={t3-3*slow}
.param m4={t4-3*slow}

* harvester behind 20 ohm
vharv harv 0 {vdd}
rharv harv vin 20

* ring-side phases behind 2 kohm, la and lb a tenth of a period ahead, fast then slow
vla la_src la_mid pulse(0 {swing} 0 {edge} {edge} {period/2-edge} {period} 40)
vlb lb_src lb_mid pulse(0 {swing} {period/2} {edge} {edge} {period/2-edge} {period} 40)
vpa pa_src pa_mid pulse(0 {swing} {period/10} {edge} {edge} {period/2-edge} {period} 40)
vpb pb_src pb_mid pulse(0 {swing} {period*0.6} {edge} {edge} {period/2-edge} {period} 40)
vla_slow la_mid 0 pulse(0 {swing} {t2} {slow_edge} {slow_edge} {slow/2-slow_edge} {slow})
vlb_slow lb_mid 0 pulse(0 {swing} {t2+slow/2} {slow_edge} {slow_edge} {slow/2-slow_edge} {slow})
vpa_slow pa_mid 0 pulse(0 {swing} {t2+slow/10} {slow_edge} {slow_edge} {slow/2-slow_edge} {slow})
vpb_slow pb_mid 0 pulse(0 {swing} {t2+slow*0.6} {slow_edge} {slow_edge} {slow/2-slow_edge} {slow})
rla la_src la 2k
rlb lb_src lb 2k
rpa pa_src pa 2k
rpb pb_src pb 2k

* output held at 0.6 V, then 0.7 V, behind 10 ohm
vload hold 0 pwl(0 0.6 {t1} 0.6 {t1+10n} 0.7 {t4} 0.7)
rload hold vout 10

* control voltage: full speed, full speed, throttled, stopped
vctl ctl_src 0 pwl(0 {vfull} {t2} {vfull} {t2+10n} {vslow} {t3} {vslow} {t3+10n} {vstop} {t4} {vstop})
rctl ctl_src vctrl 20k

* boosted drive leg stand-in
rdrive vssg_drive 0 0.2

xdut vin vout vctrl vssg_drive pa pb la lb 0 doubler

* measured windows for the post script
vseg seg 0 pwl(0 0 {m1} 0 {m1+1p} 1 {t1} 1 {t1+1p} 0 {m2} 0 {m2+1p} 2 {t2} 2 {t2+1p} 0 {m3} 0 {m3+1p} 3 {t3} 3 {t3+1p} 0 {m4} 0 {m4+1p} 4 {t4} 4)

* forward and returned charge at the output, returned charge at the input
* The returned charge at the output also holds what the output switch gates and the kick rail draw from VOUT.
bforward forward 0 v={max(i(vload), 0)}
breturned returned 0 v={max(-i(vload), 0)}
bback back 0 v={max(i(vharv), 0)}

.save v(seg) v(vin) v(vout) v(xdut.plate_a) v(xdut.top_a) v(xdut.top_b) v(xdut.gate_in_a) v(xdut.gate_in_b)
.save v(xdut.kick_a) v(xdut.kick_b) v(xdut.gate_out_a) v(xdut.gate_out_b) v(forward) v(returned) v(back)
.save i(vload) i(vharv) i(vpa) i(vla)
.tran {period/2} {t4}

* raw averages, extremes and integrals over the measured windows
.meas tran out1 avg i(vload) from={m1} to={t1}
.meas tran out2 avg i(vload) from={m2} to={t2}
.meas tran out3 avg i(vload) from={m3} to={t3}
.meas tran out4 avg i(vload) from={m4} to={t4}
.meas tran in2 avg i(vharv) from={m2} to={t2}
.meas tran in3 avg i(vharv) from={m3} to={t3}
.meas tran in4 avg i(vharv) from={m4} to={t4}
.meas tran vin1 avg v(vin) from={m1} to={t1}
.meas tran vin2 avg v(vin) from={m2} to={t2}
.meas tran top1 max v(xdut.plate_a) from={m1} to={t1}
.meas tran bottom1 min v(xdut.plate_a) from={m1} to={t1}
.meas tran top2 max v(xdut.plate_a) from={m2} to={t2}
.meas tran bottom2 min v(xdut.plate_a) from={m2} to={t2}
.meas tran forward2 integ v(forward) from={m2} to={t2}
.meas tran returned2 integ v(returned) from={m2} to={t2}
.meas tran back2 integ v(back) from={m2} to={t2}
.meas tran forward3 integ v(forward) from={m3} to={t3}
.meas tran returned3 integ v(returned) from={m3} to={t3}
.meas tran back3 integ v(back) from={m3} to={t3}
.meas tran pin2 integ i(vpa) from={m2+period/10} to={m2+period/10+4*edge}
.meas tran lead2 integ i(vla) from={m2} to={m2+4*edge}

* Pad each expression below, because ngspice writes the result over its text.
* currents for five doublers in uA
.meas tran pump_06_ua param='5e6*out1                        '
.meas tran pump_07_ua param='5e6*out2                        '
.meas tran pump_07_slow_ua param='5e6*out3                        '
.meas tran pump_07_stop_ua param='5e6*out4                        '
.meas tran input_stop_ua param='-5e6*in4                        '
* input charge per output charge
.meas tran charge_ratio_07 param='-in2/out2                       '
.meas tran charge_ratio_07_slow param='-in3/out3                       '
* plate swing over VIN
.meas tran swing_06 param='(top1-bottom1)/vin1             '
.meas tran swing_07 param='(top2-bottom2)/vin2             '
* charge per cycle in pC
.meas tran delivered_pc param='forward2*2e11                   '
.meas tran returned_pc param='returned2*2e11                  '
.meas tran input_back_pc param='back2*2e11                      '
.meas tran delivered_slow_pc param='forward3*1e12/3                 '
.meas tran returned_slow_pc param='returned3*1e12/3                '
.meas tran input_back_slow_pc param='back3*1e12/3                    '
* phase pin load in fF
.meas tran pin_pa_ff param='-pin2/(1.7*vin2)*1e15           '
.meas tran pin_la_ff param='-lead2/(1.7*vin2)*1e15          '

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata doubler.dat v(seg) v(vin) v(vout) v(xdut.top_a) v(xdut.top_b) v(xdut.gate_in_a) v(xdut.gate_in_b) v(xdut.kick_a) v(xdut.kick_b) v(xdut.gate_out_a) v(xdut.gate_out_b)
* Quit here, because batch mode would otherwise run the transient a second time.
quit
.endc
.end
