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
* Both cells under test as in the channel, cell 2 into the output stage
* ----------------------------------------------------------------------------
xfirst    inp   inn   d1p   d1n   vctrl vbn vdd 0     limiting_cell_input
xdut      d1p   d1n   d2p   d2n   vctrl vbn vdd 0     limiting_cell
xout      d2p   d2n   outp  outn  vbn squelch vdd 0   output_stage
cloadp    outp  0     150f
cloadn    outn  0     150f

Cwd1p     d1p   0     3f                            ; wire estimate
Cwd1n     d1n   0     3f                            ; wire estimate
Cwd2p     d2p   0     3f                            ; wire estimate
Cwd2n     d2n   0     3f                            ; wire estimate

.control
save inp inn d1p d1n d2p d2n vdd vctrl xdut.tail1 xdut.tail2 xdut.tail3 xdut.tailf

* operating point, inputs at their common mode
op
let vtail1 = v(xdut.tail1)
let vtail2 = v(xdut.tail2)
let vtail3 = v(xdut.tail3)
let vtailf = v(xdut.tailf)
let out1 = v(d1p) - v(d1n)
let out2 = v(d2p) - v(d2n)
set out1 = "$&out1"
set out2 = "$&out2"
echo "vctrl = $&v(vctrl)"
echo "vtail1 = $&vtail1"
echo "vtail2 = $&vtail2"
echo "vtail3 = $&vtail3"
echo "vtailf = $&vtailf"
let offset_input_mv = abs($out1) * 1000
echo "offset_input_mv = $&offset_input_mv"

* response of each cell under test, the input cell first
save inp inn d1p d1n d2p d2n
ac dec 50 10meg 100g
foreach index 1 2

* A failed measure keeps its last value, so every measure starts from a
* value no response can give and is checked before its figure is printed.
  let gain_db = 1e30
  let gain_re = 1e30
  let peak_db = 1e30
  let bw_hz = 1e30
  let f180_hz = 1e30
  let gain180_db = 1e30
  if $index = 1
    let response = (v(d1p) - v(d1n)) / (v(inp) - v(inn))
  else
    let response = (v(d2p) - v(d2n)) / (v(d1p) - v(d1n))
  end
  let magnitude = db(response)
  let phase = 180 / pi * cph(response)
  let inphase = real(response)
  meas ac gain_db find magnitude at=10meg
  meas ac gain_re find inphase at=10meg
  meas ac peak_db max magnitude
  let edge = gain_db - 3
  meas ac bw_hz when magnitude=edge fall=1
  meas ac f180_hz when phase=-180 fall=1
  meas ac gain180_db find magnitude at=f180_hz

  if $index = 1
    if gain_db < 1e29
      echo "gain_input_db = $&gain_db"
    else
      echo "error: no gain of the input cell at 10 MHz"
    end
  else
    if gain_db < 1e29
      echo "gain_cell_db = $&gain_db"
    else
      echo "error: no gain of cell 2 at 10 MHz"
    end
    let valid = 0
    if gain_db < 1e29
      if gain_re < 1e29
        let valid = 1
      end
    end
    if valid = 1
      let offset_cell_mv = abs($out2 - gain_re * $out1) * 1000
      echo "offset_cell_mv = $&offset_cell_mv"
    else
      echo "error: no low-frequency gain of cell 2 for its offset"
    end
  end

* With three equal poles the gain at -180 degrees is A0^3 / (8 - K), so the
* ratio r of low-frequency gain to gain there gives K = (8 - r) / (1 + r).
* The load taps and the feedback devices add phase, so this reads about 0.2
* above the K that the stage gains give.
  if peak_db < 1e29
    if gain_db < 1e29
      let peaking_db = peak_db - gain_db
      if peaking_db < 0
        let peaking_db = 0
      end
      echo "peaking_db = $&peaking_db"
    end
  end
  if bw_hz < 1e29
    let bw_ghz = bw_hz / 1e9
    echo "bw_ghz = $&bw_ghz"
  end

* The input cell's slower n1 pole breaks the equal-pole reading, so K is
* taken from the second cell, whose feedback devices and loads are the same.
  if $index = 2
    if gain180_db < 1e29
      if gain_db < 1e29
        let ratio = 10 ^ ((gain_db - gain180_db) / 20)
        let k = (8 - ratio) / (1 + ratio)
        echo "k = $&k"
      end
    end
  end
end
.endc
.end
