anslim control law for the model fit
* ============================================================================
* law.sp                  vctrl against temperature, whole channel
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @PARENTS@

.param vcm = {vdd - 0.2}

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd     0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u
ven       en      0   {vdd}
vsquelch  squelch 0   0

* ----------------------------------------------------------------------------
* Channel, 50 ohm source at the common mode
* ----------------------------------------------------------------------------
vsourcep  emfp  0  {vcm}
vsourcen  emfn  0  {vcm}
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50
xdut      inp inn outp outn iref en en en squelch vdd 0  anslim
cloadp    outp  0  150f
cloadn    outn  0  150f

.control
save xdut.vctrl
foreach temperature @TEMPS@
  option temp=$temperature
  op
  let vlaw = v(xdut.vctrl)
  echo "law $temperature $&vlaw"
end
.endc
.end
