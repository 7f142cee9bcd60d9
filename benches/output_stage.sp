output stage bench: gain and bandwidth from cell 2 into the driver load
* ============================================================================
* output_stage.sp         output stage driven by cell 2, 150 fF a side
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
* Source, 50 ohm each side at the CML level
* ----------------------------------------------------------------------------
vsourcep  emfp  0  dc {vcm} ac 0.5
vsourcen  emfn  0  dc {vcm} ac 0.5 180
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50

* ----------------------------------------------------------------------------
* Both cells as in the channel, cell 2 into the stage under test
* ----------------------------------------------------------------------------
xfirst    inp   inn   d1p   d1n   vctrl vbn vdd 0     limiting_cell_input
xcell     d1p   d1n   d2p   d2n   vctrl vbn vdd 0     limiting_cell
xdut      d2p   d2n   outp  outn  vbn squelch vdd 0   output_stage
cloadp    outp  0     150f
cloadn    outn  0     150f

Cwd1p     d1p   0     3f                            ; wire estimate
Cwd1n     d1n   0     3f                            ; wire estimate
Cwd2p     d2p   0     3f                            ; wire estimate
Cwd2n     d2n   0     3f                            ; wire estimate

.control
save d2p d2n outp outn

* output common mode, inputs at their common mode
op
let output_cm = (v(outp) + v(outn)) / 2
echo "output_cm = $&output_cm"

* stage response from cell 2's output to its own
ac dec 50 10meg 100g

* A failed measure keeps its last value, so each one starts from a value
* that no response can give and is checked before its figure is printed.
let low_db = 1e30
let edge_hz = 1e30
let response = (v(outp) - v(outn)) / (v(d2p) - v(d2n))
let magnitude = db(response)
meas ac low_db find magnitude at=10meg
let edge = low_db - 3
meas ac edge_hz when magnitude=edge fall=1
if low_db < 1e29
  let gain_db = low_db
  echo "gain_db = $&gain_db"
else
  echo "error: no gain of the stage at 10 MHz"
end
if edge_hz < 1e29
  let bandwidth_ghz = edge_hz / 1e9
  echo "bandwidth_ghz = $&bandwidth_ghz"
else
  echo "error: the stage response never falls 3 dB"
end
.endc
.end
