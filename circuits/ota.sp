* Error amplifier with start-up release

* Compensation network on VCTRL, with a tap for the release.
* The tap splits the zero resistor in the ratio of the footer gates to the
* capacitor, so a release current charges both with no step across the zero.
.subckt ota_comp vctrl tap hold gnd
xra vctrl tap gnd sky130_fd_pr__res_xhigh_po w=0.35 l=87 $ 640 kohm, the larger share faces the 2 pF of footer gates
xrb tap cz gnd sky130_fd_pr__res_xhigh_po w=0.35 l=33 $ 240 kohm, zero near 30 kHz with xcc
xcc cz gnd sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF
xch cz hold gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the capacitor in sleep, so the VCTRL hold need not pass its charge
.ends ota_comp

.subckt ota vout vfb vref vctrl vssg_sense vin en vboost vlift gnd

* bias from vout, about 60 nA
xrb vout nb gnd sky130_fd_pr__res_xhigh_po w=0.35 l=800 $ 5.9 Mohm, sets the current from VOUT - VGS
xnb nb nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference for every tail

* input pair, VFB on the sinking side
xnt tail nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five times the bias, keeps the pair's own nodes fast
xma na vref tail gnd sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ wide, so the tail keeps 24 mV at slow_cold; 100 um2 for 0.55 mV sigma
xmb nbb vfb tail gnd sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches xma

* loads with partial positive feedback
* Each side is a diode of two units and a cross-coupled unit gated by the other side,
* which gives the mirrors 3.3 times the differential gain without hysteresis.
xda na na vout vout sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.3 as=9.3 pd=64.58 ps=64.58 $ 0.5 V at slow_cold, leaves 0.17 V on the pair
xxa na nbb vout vout sky130_fd_pr__pfet_01v8_lvt w=22.4 l=6 ad=6.5 as=6.5 pd=45.38 ps=45.38 $ 0.7 of xda
xdb nbb nbb vout vout sky130_fd_pr__pfet_01v8_lvt w=32 l=6 ad=9.3 as=9.3 pd=64.58 ps=64.58 $ matches xda
xxb nbb na vout vout sky130_fd_pr__pfet_01v8_lvt w=22.4 l=6 ad=6.5 as=6.5 pd=45.38 ps=45.38 $ matches xxa

* output branches, both sides copied at about 6 nA
* Every pfet that touches VCTRL sits in one well (vop) behind xpk, so none conducts
* backwards while the release lifts VCTRL above a low VOUT.
xpo vctrl na vop vop sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long for output resistance, 108 um2 for matching
xpc nd nbb vout vout sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xpo
xnd nd nd vssg_sense gnd sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regular threshold for twice the early voltage of lvt
xno vctrl nd vssg_sense gnd sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xnd

* cancel the pull-up's reverse current near the top of the range
* A copy of xpo with its source on VCTRL carries the reverse current that xpo loses
* there. The model's body effect makes the copy pass about 1.75 times the true loss at
* tt, so 1.4 times its current is returned and about 70 % of the loss is made good.
xpr rp na vctrl vop sky130_fd_pr__pfet_01v8_lvt w=6 l=18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of xpo
xnk rp vout rt gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the replica path while VOUT is low
xnx rt rt vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-nA diode
xny ry rt vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=4 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ 1.4 times xnx, never enough to turn the output conductance negative
xpy ry ry vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the current to VCTRL
xpz vctrl ry vop vop sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpy

* cancel the pull-down's reverse current near the bottom of the range
* The returned current is sunk at VCTRL by its own mirror. Fed back through xnd it
* would close a loop of gain 1.6 that latches xno on whenever VCTRL sits at ground.
xnr rq nd vctrl gnd sky130_fd_pr__nfet_01v8 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica of xno
xpq rq rq vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-nA diode
xpq2 nq rq vout vout sky130_fd_pr__pfet_01v8_lvt w=1.6 l=4 ad=0.46 as=0.46 pd=3.58 ps=3.58 $ 1.6 times the replica current
xnq nq nq vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sub-nA diode
xnq2 vctrl nq vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks it from VCTRL

* large-error detectors, each with its own pair and tail
* A detector trips when its copy, a third of the diode current, outweighs the other
* side, so one side must carry about 2.8 times the other (36 mV at tt) whatever
* current the tail actually passes. A mirror left without current keeps the boost
* off. The bleed, a twentieth of the tail, keeps each diode alive so that a detector
* lets go within a microsecond of a full-scale error.
xtu tu nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three bias units, trips within 1 us of a 50 mV error at slow_cold
xmu1 du vref tu gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ wide, so the tail keeps 20 mV at slow_cold; 1.2 mV sigma on the trip point
xmu2 up vfb tu gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ matches xmu1, two fingers to halve the load on up
xbu du nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleed
xpu1 du du vout vout sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.5 as=3.5 pd=24.58 ps=24.58 $ 48 um2 for matching
xpu2 up du vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of xpu1
xtd td nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three bias units, trips within 1 us of a 50 mV error at slow_cold
xmd1 dd vfb td gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ wide, so the tail keeps 20 mV at slow_cold; 1.2 mV sigma on the trip point
xmd2 dn_det vref td gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ matches xmd1, two fingers to halve the load on dn_det
xbd dd nb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleed
xpd1 dd dd vout vout sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.5 as=3.5 pd=24.58 ps=24.58 $ 48 um2 for matching
xpd2 dn_det dd vout vout sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of xpd1

* source boost
* xps is the switch. Its gate is driven at vboost level, so it sits 0.1 to 0.5 V above
* VOUT when off and passes no leakage into VCTRL in normal operation. xpb in series is
* on whenever EN is high and holds the path off in sleep, when vboost is gone.
xbsp sg up vboost vboost sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts sg to vboost when no boost is asked
xbsn sg up vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outweighs xbsp at fast_hot with its gate at VOUT
xps vob sg vop vop sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.6 as=18.6 pd=128.58 ps=128.58 $ small drop in series with xpb
xpb vctrl ub vob vop sky130_fd_pr__pfet_01v8_lvt w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ 10 uA at slow_cold up to 0.5 V; L 4 keeps its sleep leakage near 20 nA at fast_hot
xiup ub en vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns xpb off within 2 us of EN falling, L 1 for little current in normal operation
xiun ub en vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ outweighs xiup at slow_cold, where VOUT is 0.3 V above EN

* well switch, open while the release runs
xpk vop gb vout vop sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.6 as=18.6 pd=128.58 ps=128.58 $ fully on in normal operation, carries the source boost
xgbp gb rg vlift vlift sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts gb while the release runs, weak for a low trip point
xgbn gb rg gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ grounds gb once rg passes about 0.3 V

* sink boost, driven to true ground so that it stays off in sleep
xi1p dnx dn_det vout vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the detector
xi1n dnx dn_det vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the detector
xidp dnb dnx vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns xnb2 on in 50 ns
xidn dnb dnx gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xnb2 off in sleep
xsp dnx en vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps xidp off in sleep, when the sense ground floats
xnb2 vctrl dnb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA at slow_cold down to 0.2 V

* sleep holds
* The source boost needs none, because xpk is open during the release and vboost is
* gone in sleep.
xsde dn_det enb vssg_sense gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the detector is starved in sleep
xsn nd enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the pull-down gates in sleep, so a floating sense ground cannot reach VCTRL
xsn2 nq enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for xnq2

* enable and supply detection, at VIN level
xenp enb en vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the hold gates in about 4 us at slow_cold
xenn enb en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, a regular nfet leaves enb half up at tt and the hold then loads VCTRL
xlop low vout vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high until VOUT reaches 0.57 to 0.59 V
xlon low vout gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the trip near VIN

* start-up bypass from VIN to VOUT while VOUT is low
* The doubler's switch drivers run from VOUT, so the pump only starts once VOUT is near VIN.
* The bypass gate is driven from VOUT, so it rises with VOUT and shuts the bypass with no
* reverse current once VOUT passes the trip of low.
xbyp bg low vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bypass gate to VOUT once low falls
xbyn bg low gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bypass on while low is up
xbys vout bg vin vout sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ 60 uA from VIN at VOUT 0.3 V, tt

* start-up release toward vlift, which is up before the ring runs
* While low is at VIN the pull-up sees only vlift minus VIN and loses to xgn;
* once low falls it sees the whole of vlift and opens the release at once.
xgp rg low vlift vlift sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 nA at slow_cold during the release
xgn rg low rgs gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA at slow_cold
xge rgs en gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no release while EN is low
xgs rg en vlift vlift sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the release off in sleep, when vlift may still be up

xrel rm rg vlift vlift sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, because vlift is only VIN
xrel2 rs rg rm vlift sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stacked, so the leakage of xrel goes to xrk
xrk rm rg gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains the leakage of xrel once the release has ended
xrs rs tap gnd sky130_fd_pr__res_xhigh_po w=0.35 l=3 $ 20 kohm, the rate is set by the compensation behind the tap
xcomp vctrl tap enb gnd ota_comp

* sleep hold at true ground
xnh vctrl enb gnd gnd sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.3 uA at slow_cold, outweighs the compensation discharging through its zero resistor; L 2 for 0.1 nA off at fast_hot

* estimated wire loads
xwna na gnd sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwnbb nbb gnd sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwnd nd gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwnq nq gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwtail tail gnd sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwup up gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwdnx dnx gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwdn dn_det gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwub ub gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwdnb dnb gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwrg rg gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwgb gb gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwvop vop gnd sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwvob vob gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwsg sg gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwlow low gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwenb enb gnd sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends ota
