limiting cell peaking and effective feedback, both cells in their places
* ============================================================================
* cell.sp                 limiting cell stability between its neighbours
* ============================================================================
.include ../circuits/bias.sp
.include ../circuits/temp_control.sp
.include ../circuits/limiting_cell_input.sp
.include ../circuits/limiting_cell.sp
.include ../circuits/output_stage.sp

.param vdd = 1.2
.param vcm = {vdd - 0.2}

* ----------------------------------------------------------------------------
* Supplies, bias and control voltage
* ----------------------------------------------------------------------------
vsupply   vdd      0       {vdd}
vrefsup   refsup   0       {vdd}
iref      refsup   iref    20u
ven       en       0       {vdd}
vsquelch  squelch  0       0

xbias     iref vbn vbp en vdd 0                     bias
xtemp     vctrl vbn vbp en en vdd 0                 temp_control

* ----------------------------------------------------------------------------
* Source, 50 ohm each side, 50 mVpp with 50 ps edges at the CML level
* ----------------------------------------------------------------------------
vsourcep  emfp  0  dc {vcm} ac 0.5      pulse({vcm - 0.0125} {vcm + 0.0125} 0 50p 50p 150p 400p)
vsourcen  emfn  0  dc {vcm} ac 0.5 180  pulse({vcm + 0.0125} {vcm - 0.0125} 0 50p 50p 150p 400p)
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50

* ----------------------------------------------------------------------------
* Both cells under test as in the channel, then a loading cell
* ----------------------------------------------------------------------------
xfirst    inp   inn   d1p   d1n   vctrl vbn vdd 0     limiting_cell_input
xdut      d1p   d1n   d2p   d2n   vctrl vbn vdd 0     limiting_cell
xload     d2p   d2n   d3p   d3n   vctrl vbn vdd 0     limiting_cell
xout      d3p   d3n   outp  outn  vbn squelch vdd 0   output_stage
cloadp    outp  0     150f
cloadn    outn  0     150f

Cwd1p     d1p   0     3f                            ; wire estimate
Cwd1n     d1n   0     3f                            ; wire estimate
Cwd2p     d2p   0     3f                            ; wire estimate
Cwd2n     d2n   0     3f                            ; wire estimate
Cwd3p     d3p   0     3f                            ; wire estimate
Cwd3n     d3n   0     3f                            ; wire estimate

* ----------------------------------------------------------------------------
* Load PMOS threshold probe
* ----------------------------------------------------------------------------
* At 1.25 uA/um the source-gate voltage of this diode stays within 15 mV of
* the model threshold of an l=0.13u PMOS at low drain voltage, from 0 C to
* 125 C at tt, ss and ff, so it stands for |Vtp| of the load devices.
XMprobe   vtp   vtp   vdd   vdd   sg13_lv_pmos w=8u l=0.13u ng=2   ; 1.25 uA/um, |Vtp| of the loads
XMsink    vtp   vbn   0     0     sg13_lv_nmos w=5u l=0.5u  ng=1   ; 10 uA copy of vbn

.control
save inp inn d1p d1n d2p d2n vdd vctrl vtp xdut.tail1 xdut.tail2 xdut.tail3 xdut.tailf
+ xdut.tap1a xdut.tap1b xdut.tap2a xdut.tap2b xdut.tap3a xdut.tap3b

* operating point
op
let vtail1 = v(xdut.tail1)
let vtail2 = v(xdut.tail2)
let vtail3 = v(xdut.tail3)
let vtailf = v(xdut.tailf)
let taps = vector(6)
let taps[0] = v(xdut.tap1a)
let taps[1] = v(xdut.tap1b)
let taps[2] = v(xdut.tap2a)
let taps[3] = v(xdut.tap2b)
let taps[4] = v(xdut.tap3a)
let taps[5] = v(xdut.tap3b)
let overdrive = v(vdd) - v(vctrl) - (v(vdd) - v(vtp))
let vload_margin = overdrive - (v(vdd) - vecmin(taps))
echo "vctrl = $&v(vctrl)"
echo "vtail1 = $&vtail1"
echo "vtail2 = $&vtail2"
echo "vtail3 = $&vtail3"
echo "vtailf = $&vtailf"
echo "load_overdrive = $&overdrive"
echo "vload_margin = $&vload_margin"

* response of each cell under test, the input cell first
ac dec 50 10meg 100g
foreach index 1 2

* A failed measure keeps its last value, so the first cell's figures are
* cleared before the second cell is measured.
  unlet gain_db peak_db bw_hz f180_hz gain180_db
  if $index = 1
    let response = (v(d1p) - v(d1n)) / (v(inp) - v(inn))
  else
    let response = (v(d2p) - v(d2n)) / (v(d1p) - v(d1n))
  end
  let magnitude = db(response)
  let phase = 180 / pi * cph(response)
  meas ac gain_db find magnitude at=10meg
  meas ac peak_db max magnitude
  let edge = gain_db - 3
  meas ac bw_hz when magnitude=edge fall=1
  meas ac f180_hz when phase=-180 fall=1
  meas ac gain180_db find magnitude at=f180_hz

* With three equal poles the gain at -180 degrees is A0^3 / (8 - K), so the
* ratio r of low-frequency gain to gain there gives K = (8 - r) / (1 + r).
* The load taps and the feedback devices add phase, so this reads about 0.2
* above the K that the stage gains give.
  let peaking_db = peak_db - gain_db
  if peaking_db < 0
    let peaking_db = 0
  end
  let bw_ghz = bw_hz / 1e9
  let ratio = 10 ^ ((gain_db - gain180_db) / 20)
  let k = (8 - ratio) / (1 + ratio)
  echo "peaking_db = $&peaking_db"
  echo "bw_ghz = $&bw_ghz"

* The input cell's slower n1 pole breaks the equal-pole reading, so K is
* taken from the second cell, whose feedback devices and loads are the same.
  if $index = 2
    echo "k = $&k"
  end
end
.endc
.end
