tails bench: every tail's current at both supply ends
* ============================================================================
* tails.sp                tail currents at 1.08 V and 1.32 V
* ============================================================================
.include ../circuits/anslim.sp

.param vdd = 1.2
.param vlaw = 1.08

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd      0   {vdd}
vrefsup   refsup   0   {vdd}
iref      refsup   iref  20u
ven       en       0   {vdd}
vsquelch  squelch  0   0
vlawsup   lawsup   0   {vlaw}
ilaw      lawsup   irefl 20u
venlaw    enlaw    0   {vlaw}

* ----------------------------------------------------------------------------
* Control law at 1.08 V
* ----------------------------------------------------------------------------
* A second channel at 1.08 V gives the law's depth below vdd, which the
* data path under test keeps at both supply ends.
vlawp     lawin    0   {vlaw - 0.2}
xlaw      lawin lawin lawp lawn irefl enlaw enlaw enlaw squelch lawsup 0  anslim
claw1     lawp  0  150f
claw2     lawn  0  150f
bhold     vctrl    0   v = v(vdd) - v(lawsup) + v(xlaw.vctrl)

* ----------------------------------------------------------------------------
* Data path of the channel, vctrl held, inputs at the CML level
* ----------------------------------------------------------------------------
vcm       cm       0   {vdd - 0.2}
xbias     iref vbn vbp irep en vdd 0                 bias
xcell1    cm cm mid1p mid1n vctrl vbn vdd 0          limiting_cell_input
xcell2    mid1p mid1n mid2p mid2n vctrl vbn vdd 0    limiting_cell
xout      mid2p mid2n outp outn vbn squelch vdd 0    output_stage
rirep     vdd      irep  5k                          ; load replica, 0.3 V at 60 uA
cloadp    outp     0   150f
cloadn    outn     0   150f

* ----------------------------------------------------------------------------
* Tail copies at each tail's own gate and drain voltages
* ----------------------------------------------------------------------------
e11   f11  0  xcell1.tail1  0  1
e12   f12  0  xcell1.tail2  0  1
e13   f13  0  xcell1.tail3  0  1
e1f   f1f  0  xcell1.tailf  0  1
e21   f21  0  xcell2.tail1  0  1
e22   f22  0  xcell2.tail2  0  1
e23   f23  0  xcell2.tail3  0  1
e2f   f2f  0  xcell2.tailf  0  1
eout  fout 0  xout.tail     0  1
v11   f11  d11   0
v12   f12  d12   0
v13   f13  d13   0
v1f   f1f  d1f   0
v21   f21  d21   0
v22   f22  d22   0
v23   f23  d23   0
v2f   f2f  d2f   0
vout  fout dout  0
XMc11 d11  vbn  0  0  sg13_lv_nmos w=1200u l=0.5u ng=240
XMc12 d12  vbn  0  0  sg13_lv_nmos w=1200u l=0.5u ng=240
XMc13 d13  vbn  0  0  sg13_lv_nmos w=1200u l=0.5u ng=240
XMc1f d1f  vbn  0  0  sg13_lv_nmos w=75u   l=0.5u ng=15
XMc21 d21  vbn  0  0  sg13_lv_nmos w=1200u l=0.5u ng=240
XMc22 d22  vbn  0  0  sg13_lv_nmos w=1200u l=0.5u ng=240
XMc23 d23  vbn  0  0  sg13_lv_nmos w=1200u l=0.5u ng=240
XMc2f d2f  vbn  0  0  sg13_lv_nmos w=75u   l=0.5u ng=15
XMcout dout vbn 0  0  sg13_lv_nmos w=2000u l=0.5u ng=400

* trim sink and main source copies, for the trim share
etrim ftrim 0 vbn 0 1
vtrim ftrim dtrim 0
XMctrim dtrim xbias.trim 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
emain fmain 0 vbn 0 1
vmain fmain dmain 0
XMcmain dmain xbias.xmirrors.pb vdd vdd sg13_lv_pmos w=262u l=0.5u ng=52

.control
save vbn xlaw.vctrl lawsup
let low = vector(9)
let high = vector(9)
let share = vector(2)
let index = 0
foreach supply 1.08 1.32
  alterparam vdd = $supply
  reset
  op
  let currents = vector(9)
  let currents[0] = i(v11)
  let currents[1] = i(v12)
  let currents[2] = i(v13)
  let currents[3] = i(v1f)
  let currents[4] = i(v21)
  let currents[5] = i(v22)
  let currents[6] = i(v23)
  let currents[7] = i(v2f)
  let currents[8] = i(vout)
  if index = 0
    let low = currents
    let depth = v(lawsup) - v(xlaw.vctrl)
    set depth = "$&depth"
  else
    let high = currents
  end
  let share[index] = 100 * abs(i(vtrim) / i(vmain))
  let index = index + 1
end

* figures
let change = 100 * (high / low - 1)
let tail_change_pct = vecmax(abs(change))
let trim_share_pct = vecmax(share)
let cell1_tail_ma = low[1] * 1e3
let cell2_tail_ma = low[5] * 1e3
let output_tail_ma = low[8] * 1e3
let cell1_tail1_pct = change[0]
let cell1_tail2_pct = change[1]
let cell1_tail3_pct = change[2]
let cell1_tailf_pct = change[3]
let cell2_tail1_pct = change[4]
let cell2_tail2_pct = change[5]
let cell2_tail3_pct = change[6]
let cell2_tailf_pct = change[7]
let output_tail_pct = change[8]
let vctrl_depth = $depth
if vecmin(low) > 0
  print cell1_tail1_pct cell1_tail2_pct cell1_tail3_pct cell1_tailf_pct
  print cell2_tail1_pct cell2_tail2_pct cell2_tail3_pct cell2_tailf_pct output_tail_pct
  print cell1_tail_ma cell2_tail_ma output_tail_ma vctrl_depth
  print tail_change_pct trim_share_pct
else
  echo "error: a tail copy carries no current"
end
.endc
.end
