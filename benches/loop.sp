loop bench: summing loop stability by Tian's method
* ============================================================================
* loop.sp                 op-amp loop gain into both cells' vctrl gates
* ============================================================================

.include ../circuits/bias.sp
.include ../circuits/temp_control.sp
.include ../circuits/limiting_cell_input.sp
.include ../circuits/limiting_cell.sp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
viref   irs    0      {vdd}
iref    irs    iref   20u
ven     en     0      {vdd}
vcmi    cmi    0      {vdd-0.2}

* ----------------------------------------------------------------------------
* Summing loop, opened at the op-amp output
* ----------------------------------------------------------------------------
* The blocks of temp_control are placed one by one so that the probe can
* sit between the op-amp output and vctrl.
xbias   iref   vbn    vbp    en     vdd    0      bias
xsensor va     vb     vbp    en     vdd    0      ptat_sensor
xsum    va     vb     vp     vn     vctrl  vbn    vbp    en     vdd    0    summing_network
xopamp  vp     vn     oa     vbp    en     vdd    0      opamp
vinj    vctrl  oa     dc 0   ac 0
iinj    0      vctrl  dc 0   ac 0

* ----------------------------------------------------------------------------
* Gate load of both cells
* ----------------------------------------------------------------------------
xcell1  cmi    cmi    o1p    o1n    vctrl  vbn    vdd     0    limiting_cell_input
xcell2  cmi    cmi    o2p    o2n    vctrl  vbn    vdd     0    limiting_cell
Cw_vctrl vctrl 0      30f                                  ; wire estimate

.control
save v(oa) v(vctrl) i(vinj)

* voltage injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 3g
let tv = -v(oa) / v(vctrl)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 3g
let ia = i(vinj)
let ti = ia / (1 - ia)
let tv = ac1.tv

* loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let ugf = -1
let phase_at_ugf = 0
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_deg when loop_mag=1 fall=1
let loop_dc_db = 20 * log10(loop_mag[0])
if ugf > 0
  let phase_margin_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "loop_dc_db = $&loop_dc_db"
else
  echo "error: the loop gain never crosses unity"
end
.endc

.end
