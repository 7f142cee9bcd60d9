trimloop bench: tail trim loop stability by Tian's method
* ============================================================================
* trimloop.sp             tail trim loop gain into every tail gate
* ============================================================================
.include ../circuits/anslim.sp

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vsupply   vdd      0   {vdd}
vrefsup   refsup   0   {vdd}
iref      refsup   iref  20u
ven       en       0   {vdd}
venb      enb      0   0
vsquelch  squelch  0   0
vcm       cm       0   {vdd - 0.2}

* ----------------------------------------------------------------------------
* Bias block, opened between the trim amplifier and the trim sink
* ----------------------------------------------------------------------------
* The two halves of the bias block are placed one by one so that the probe
* can sit in the trim line.
xmirrors  iref nref vbn vbp irep trimgate en enb vdd 0     bias_mirrors
xtrim     iref nref vbn vbp trimout en enb vdd 0           tail_trim
vinj      trimgate trimout  dc 0 ac 0
iinj      0 trimgate        dc 0 ac 0

* ----------------------------------------------------------------------------
* Every tail gate on vbn, as in the channel
* ----------------------------------------------------------------------------
xtemp     vctrl irep vbp en en vdd 0                 temp_control
xcell1    cm cm mid1p mid1n vctrl vbn vdd 0          limiting_cell_input
xcell2    mid1p mid1n mid2p mid2n vctrl vbn vdd 0    limiting_cell
xout      mid2p mid2n outp outn vbn squelch vdd 0    output_stage
cloadp    outp     0   150f
cloadn    outn     0   150f
Cw_mid1p  mid1p    0   3f                            ; wire estimate
Cw_mid1n  mid1n    0   3f                            ; wire estimate
Cw_mid2p  mid2p    0   3f                            ; wire estimate
Cw_mid2n  mid2n    0   3f                            ; wire estimate
Cw_vctrl  vctrl    0   30f                           ; wire estimate
Cw_vbn    vbn      0   40f                           ; wire estimate
Cw_vbp    vbp      0   20f                           ; wire estimate
Cw_irep   irep     0   10f                           ; wire estimate

.control
save v(trimgate) v(trimout) i(vinj)

* voltage injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 3g
let tv = -v(trimout) / v(trimgate)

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
  let trim_margin_deg = 180 + phase_at_ugf
  let trim_ugf_mhz = ugf / 1e6
  echo "trim_margin_deg = $&trim_margin_deg"
  echo "trim_ugf_mhz = $&trim_ugf_mhz"
  echo "trim_loop_db = $&loop_dc_db"
else
  echo "error: the trim loop gain never crosses unity"
end
.endc
.end
