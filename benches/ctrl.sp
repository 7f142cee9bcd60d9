ctrl bench: control voltage against the op-amp output range
* ============================================================================
* ctrl.sp                 vctrl, load overdrive and op-amp output range
* ============================================================================

.include ../circuits/bias.sp
.include ../circuits/temp_control.sp
.include ../circuits/limiting_cell_input.sp
.include ../circuits/limiting_cell.sp
.include load_probe.inc

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
viref   irs    0      {vdd}
iref    irs    iref   20u
ven     en     0      {vdd}
vcmi    cmi    0      {vdd-0.2}

* ----------------------------------------------------------------------------
* Control path with both cells on vctrl
* ----------------------------------------------------------------------------
xbias   iref   vbn    vbp    en     vdd    0      bias
xtemp   vctrl  vbn    vbp    en     en     vdd    0       temp_control
xcell1  cmi    cmi    o1p    o1n    vctrl  vbn    vdd     0    limiting_cell_input
xcell2  cmi    cmi    o2p    o2n    vctrl  vbn    vdd     0    limiting_cell
Cw_vctrl vctrl 0      30f                                  ; wire estimate

* ----------------------------------------------------------------------------
* Open-loop copy of the op-amp, same load
* ----------------------------------------------------------------------------
* The inputs sit at the closed-loop common mode, which the control
* section copies from the operating point before the sweep.
vcm     cm     0      0.3
vdiff   inp2   cm     0
xcopy   inp2   cm     out2   vbp    en     vdd    0       opamp
xcell3  cmi    cmi    o3p    o3n    out2   vbn    vdd     0    limiting_cell_input
xcell4  cmi    cmi    o4p    o4n    out2   vbn    vdd     0    limiting_cell
Cw_out2 out2   0      30f                                  ; wire estimate

* ----------------------------------------------------------------------------
* Load PMOS threshold probe
* ----------------------------------------------------------------------------
vprobes ps     0      {vdd}
vprobed ps     pd     0.05
vprobeg ps     pg     0
xprobe  pd     pg     ps      load_probe

.control
* operating point
save v(vdd) v(vctrl) v(iref) v(xtemp.va) v(xtemp.vb) v(xtemp.vp) v(xtemp.vn)
op
let vsup = v(vdd)
let vc   = v(vctrl)
let dv   = v(xtemp.va) - v(xtemp.vb)
let cmop = v(xtemp.vp)
let headroom = v(vdd) - v(iref)
set vsup = "$&vsup"
set vc   = "$&vc"
set dv   = "$&dv"
set cmop = "$&cmop"
set headroom = "$&headroom"
alter vcm dc = $cmop

* open-loop sweep of the copy
save v(out2)
dc vdiff -20m 20m 20u
let gain = deriv(v(out2))
let gpeak = vecmax(gain)
let lo = 10
let hi = -10
let k = 0
let n = length(gain)
while k < n
  if gain[k] >= gpeak / 2
    if v(out2)[k] < lo
      let lo = v(out2)[k]
    end
    if v(out2)[k] > hi
      let hi = v(out2)[k]
    end
  end
  let k = k + 1
end
set lo = "$&lo"
set hi = "$&hi"
set gpeak = "$&gpeak"

* threshold by linear extrapolation at peak gm
save i(vprobed) v(ps) v(pg)
dc vprobeg 0.2 1.1 2m
let vsg = v(ps) - v(pg)
let id = abs(i(vprobed))
let gm = deriv(id)
let gmpk = vecmax(gm)
let vt = 0
let k = 0
let n = length(gm)
while k < n
  if gm[k] >= gmpk
    let vt = vsg[k] - id[k] / gm[k] - 0.025
  end
  let k = k + 1
end

* figures
let vctrl = $vc
let dv_ptat = $dv
let load_overdrive = $vsup - $vc - vt
let margin_low = ($vc - $lo) * 1000
let margin_high = ($hi - $vc) * 1000
let vctrl_margin_mv = margin_low
if margin_high < margin_low
  let vctrl_margin_mv = margin_high
end
let range_low = $lo
let range_high = $hi
let open_loop_db = 20 * log10($gpeak)
let vtp_load = vt
let iref_headroom_v = $headroom
let valid = 1
if $lo > $hi
  echo "error: the copy's gain never comes within 6 dB of its peak"
  let valid = 0
end
if gmpk <= 0
  echo "error: the threshold probe never conducts"
  let valid = 0
end
if valid = 1
  echo "vctrl = $&vctrl"
  echo "vctrl_margin_mv = $&vctrl_margin_mv"
  echo "load_overdrive = $&load_overdrive"
  echo "dv_ptat = $&dv_ptat"
  echo "range_low = $&range_low"
  echo "range_high = $&range_high"
  echo "open_loop_db = $&open_loop_db"
  echo "vtp_load = $&vtp_load"
  echo "iref_headroom_v = $&iref_headroom_v"
end
.endc

.end
