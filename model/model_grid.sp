anslim channel model over vctrl and temperature
* ============================================================================
* model_grid.sp           model response at the grid points
* ============================================================================
.include @CARD@

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
* The input is driven at the pins, since the comparison is taken from the
* pins of the transistor channel too.
vsupply   vdd     0   @VDD@
vsquelch  squelch 0   0
vforce    vctrl   0   0.5
vsourcep  inp     0   dc 0 ac 0.5
vsourcen  inn     0   dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* Model into the driver's input
* ----------------------------------------------------------------------------
ndut      inp inn outp outn vctrl squelch vdd 0  anslim_fit
cloadp    outp  0  150f
cloadn    outn  0  150f

.control
save inp inn outp outn
@POINTS@
.endc
.end
