anslim gain against temperature at the corner's process and supply
* ============================================================================
* tempsweep.sp            channel gain from 0 C to 125 C
* ============================================================================
.include ../circuits/anslim.sp
.include load_probe.inc

.param vdd = 1.2
.param vcm = {vdd - 0.2}
.param drift_limit_db = 1.5

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd     0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u
iref2     refsup  iref2 20u
ven       en      0   {vdd}
vsquelch  squelch 0   0
vlimit    limit   0   {drift_limit_db}

* ----------------------------------------------------------------------------
* Channel, 50 ohm source, differential 1 V AC on the EMF
* ----------------------------------------------------------------------------
vsourcep  emfp  0  dc {vcm} ac 0.5
vsourcen  emfn  0  dc {vcm} ac 0.5 180
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50
xdut      inp inn outp outn iref en en en squelch vdd 0  anslim
cloadp    outp  0  150f
cloadn    outn  0  150f

* ----------------------------------------------------------------------------
* Output stage alone, at the common mode that cell 2 gives it
* ----------------------------------------------------------------------------
bdrivecm  drivecm 0  v = (v(xdut.mid2p) + v(xdut.mid2n)) / 2
edrivep   stageemfp drivecm  ac_p 0  1
edriven   stageemfn drivecm  ac_n 0  1
rstagep   stageemfp stagep  50
rstagen   stageemfn stagen  50
vstagep   ac_p  0  dc 0 ac 0.5
vstagen   ac_n  0  dc 0 ac 0.5 180
xbias2    iref2 vbn2 vbp2 en vdd 0                  bias
xstage    stagep stagen stageoutp stageoutn vbn2 squelch vdd 0  output_stage
cstagep   stageoutp  0  150f
cstagen   stageoutn  0  150f

* ----------------------------------------------------------------------------
* Load PMOS threshold probe
* ----------------------------------------------------------------------------
vprobes   ps    0     {vdd}
vprobed   ps    pd    0.05
vprobeg   ps    pg    0
xprobe    pd    pg    ps    load_probe

.control
save limit outp outn stageoutp stageoutn xdut.mid2p xdut.mid2n vdd xdut.vctrl
+ xdut.xcell1.tap1a xdut.xcell1.tap1b xdut.xcell1.tap2a xdut.xcell1.tap2b xdut.xcell1.tap3a xdut.xcell1.tap3b
+ xdut.xcell2.tap1a xdut.xcell2.tap1b xdut.xcell2.tap2a xdut.xcell2.tap2b xdut.xcell2.tap3a xdut.xcell2.tap3b
let gains = vector(6)
let stage_gains = vector(6)
let margins = vector(2)
let probes = 0
let index = 0
foreach temperature 0 25 50 75 100 125
  option temp=$temperature
  ac dec 10 1meg 100meg
  let channel = db(v(outp) - v(outn))
  let stage = db(v(stageoutp) - v(stageoutn))
  meas ac gain_at_temp find channel at=10meg
  meas ac stage_at_temp find stage at=10meg
  let gains[index] = gain_at_temp
  let stage_gains[index] = stage_at_temp
  let index = index + 1
end
* load PMOS overdrive less its drain-source voltage, worst tap of both cells
let index = 0
foreach temperature 0 125
  option temp=$temperature
  op
  let taps = vector(12)
  let taps[0] = v(xdut.xcell1.tap1a)
  let taps[1] = v(xdut.xcell1.tap1b)
  let taps[2] = v(xdut.xcell1.tap2a)
  let taps[3] = v(xdut.xcell1.tap2b)
  let taps[4] = v(xdut.xcell1.tap3a)
  let taps[5] = v(xdut.xcell1.tap3b)
  let taps[6] = v(xdut.xcell2.tap1a)
  let taps[7] = v(xdut.xcell2.tap1b)
  let taps[8] = v(xdut.xcell2.tap2a)
  let taps[9] = v(xdut.xcell2.tap2b)
  let taps[10] = v(xdut.xcell2.tap3a)
  let taps[11] = v(xdut.xcell2.tap3b)
  let spare = (v(vdd) - v(xdut.vctrl)) - (v(vdd) - vecmin(taps))
  let bound = v(limit)
  set spare = "$&spare"
  set bound = "$&bound"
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
  if gmpk > 0
    let probes = probes + 1
  end
  let margins[index] = $spare - vt
  let index = index + 1
end
let vload_margin_0c = margins[0]
let vload_margin_125c = margins[1]
if probes = 2
  print vload_margin_0c vload_margin_125c
else
  echo "error: the threshold probe never conducts"
end

let gain_change_db = vecmax(gains) - vecmin(gains)
let drift_ok = gain_change_db le $bound
let stage_change_db = vecmax(stage_gains) - vecmin(stage_gains)
let gain_0c_db = gains[0]
let gain_125c_db = gains[5]
print gain_change_db stage_change_db gain_0c_db gain_125c_db drift_ok
.endc
.end
