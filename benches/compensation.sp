* OTA compensation network impedance
.include ../circuits/ota.sp
.param vdd=0.5 vref=0.35

* supplies and reference
vvin vin 0 {vdd}
vvout vout_src 0 0.7
rvout vout_src vout 100
vvref vref_src 0 {vref}
rref vref_src vref 10k
ven en 0 {vdd}

* feedback input, moved to the balance below
vfbdc fb 0 {vref}
rfb fb vfb 10k

* sense ground through a power-gate leg
vpg pg_gate 0 1.2
xpgate pg_drain pg_gate 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
rsg vssg_sense pg_drain 20

* test current into VCTRL, with no ring load
iprobe 0 vctrl dc 0 ac 1

xota vout vfb vref vctrl vssg_sense vin en 0 ota

.control
* balance VCTRL at 0.35 V
op
let lo = v(vref) - 0.06
let hi = v(vref) + 0.06
set s_lo = "$&lo"
set s_hi = "$&hi"
dc vfbdc $s_lo $s_hi 0.5m
meas dc vfb_bal when v(vctrl)=0.35
alter vfbdc dc = $&vfb_bal

* read the zero where the phase of the impedance climbs back through -45 degrees
* A network without a series resistor has no zero, so this measure then fails.
ac dec 40 1k 20meg
meas ac zero_hz when vp(vctrl)=-0.7853982 rise=1
let zero_khz = zero_hz / 1e3
print zero_khz
.endc
.end
