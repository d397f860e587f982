* Divider ratio and current
.include ../circuits/divider.sp
.param vdd=0.5

* supplies
vout vout 0 0.7
vsense vssg_sense 0 0
xdut vout vfb vssg_sense 0 divider

* OTA input gate as the load
cload vfb 0 20f

.control
op
let ratio = v(vfb)/v(vout)
let idiv_ua = -i(vout)*1e6
print ratio idiv_ua
let vfb_op = v(vfb)
print vfb_op
.endc
.end
