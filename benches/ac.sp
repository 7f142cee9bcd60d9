anslim channel small-signal gain and bandwidth
* ============================================================================
* ac.sp                   channel gain and bandwidth at the corner
* ============================================================================
.include ../circuits/anslim.sp

.param vdd = 1.2
.param vcm = {vdd - 0.2}
.param bw_floor_ghz = 3

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd     0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u
ven       en      0   {vdd}
vsquelch  squelch 0   0
vfloor    floor   0   {bw_floor_ghz}

* ----------------------------------------------------------------------------
* Source, 50 ohm each side, differential 1 V AC on the EMF
* ----------------------------------------------------------------------------
vsourcep  emfp  0  dc {vcm} ac 0.5
vsourcen  emfn  0  dc {vcm} ac 0.5 180
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50

* ----------------------------------------------------------------------------
* Channel into the driver's input
* ----------------------------------------------------------------------------
xdut      inp inn outp outn iref en en en squelch vdd 0  anslim
cloadp    outp  0  150f
cloadn    outn  0  150f

.control
save outp outn floor xdut.vctrl xdut.xout.tail
+ xdut.xcell1.tail1 xdut.xcell1.tail2 xdut.xcell1.tail3 xdut.xcell1.tailf
+ xdut.xcell2.tail1 xdut.xcell2.tail2 xdut.xcell2.tail3 xdut.xcell2.tailf

* operating point
let bw_floor_ghz = 0
op
let bw_floor_ghz = v(floor)
let vctrl = v(xdut.vctrl)
let cell1_tail1 = v(xdut.xcell1.tail1)
let cell1_tail2 = v(xdut.xcell1.tail2)
let cell1_tail3 = v(xdut.xcell1.tail3)
let cell1_tailf = v(xdut.xcell1.tailf)
let cell2_tail1 = v(xdut.xcell2.tail1)
let cell2_tail2 = v(xdut.xcell2.tail2)
let cell2_tail3 = v(xdut.xcell2.tail3)
let cell2_tailf = v(xdut.xcell2.tailf)
let output_tail = v(xdut.xout.tail)
let output_cm = (v(outp) + v(outn)) / 2
let tails = vector(9)
let tails[0] = cell1_tail1
let tails[1] = cell1_tail2
let tails[2] = cell1_tail3
let tails[3] = cell1_tailf
let tails[4] = cell2_tail1
let tails[5] = cell2_tail2
let tails[6] = cell2_tail3
let tails[7] = cell2_tailf
let tails[8] = output_tail
let vtail_min = vecmin(tails)
print vctrl output_cm output_tail vtail_min
print cell1_tail1 cell1_tail2 cell1_tail3 cell1_tailf
print cell2_tail1 cell2_tail2 cell2_tail3 cell2_tailf

* small signal
ac dec 40 10meg 40g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10meg
let edge = gain_db - 3
meas ac bw_hz when gain=$&edge fall=last
let bw_ghz = bw_hz / 1e9
let bw_ok = bw_ghz ge bw_floor_ghz
print bw_ghz bw_ok
meas ac peak_db max gain
let peaking_db = peak_db - gain_db
print peaking_db

* record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain
.endc
.end
