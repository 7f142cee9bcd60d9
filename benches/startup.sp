startup bench: vbn kicked to either rail and released
* ============================================================================
* startup.sp              tail trim start-up from vbn at vdd and vss
* ============================================================================
.include ../circuits/anslim.sp

.param vdd = 1.2
.param vcm = {vdd - 0.2}

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd      0   {vdd}
vrefsup   refsup   0   {vdd}
ihigh     refsup   irefh  20u
ilow      refsup   irefl  20u
ven       en       0   {vdd}
vsquelch  squelch  0   0

* ----------------------------------------------------------------------------
* Two channels, one started with vbn at vdd and one with vbn at vss
* ----------------------------------------------------------------------------
vsourcep  emfp  0  {vcm}
rsourcep  emfp  inp  50
rsourcen  emfp  inn  50
xhigh     inp inn hp hn irefh en en en squelch vdd 0  anslim
xlow      inp inn lp ln irefl en en en squelch vdd 0  anslim
chp       hp  0  150f
chn       hn  0  150f
clp       lp  0  150f
cln       ln  0  150f
.ic v(xhigh.vbn)={vdd} v(xlow.vbn)=0

.control
save xhigh.vbn xlow.vbn
op
let high_op = v(xhigh.vbn)
let low_op  = v(xlow.vbn)
set high_op = "$&high_op"
set low_op  = "$&low_op"
tran 0.1n 400n
let high_error = abs(v(xhigh.vbn) - $high_op)
let low_error  = abs(v(xlow.vbn) - $low_op)
let settled = vector(2)
let k = length(time) - 1
let found = 0
while k > 0
  if found = 0
    if high_error[k] > 1m
      let settled[0] = time[k]
      let found = 1
    end
  end
  let k = k - 1
end
let k = length(time) - 1
let found = 0
while k > 0
  if found = 0
    if low_error[k] > 1m
      let settled[1] = time[k]
      let found = 1
    end
  end
  let k = k - 1
end
let last = length(time) - 1
let high_end_mv = 1000 * high_error[last]
let low_end_mv = 1000 * low_error[last]
let startup_high_ns = settled[0] * 1e9
let startup_low_ns = settled[1] * 1e9
let startup_ns = vecmax(settled) * 1e9
let vbn_op = $high_op
print vbn_op high_end_mv low_end_mv startup_high_ns startup_low_ns
if high_end_mv < 1
  if low_end_mv < 1
    print startup_ns
  else
    echo "error: vbn started at vss never settles"
  end
else
  echo "error: vbn started at vdd never settles"
end
.endc
.end
