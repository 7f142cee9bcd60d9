anslim channel model over vctrl and temperature
* ============================================================================
* model_grid.sp           model response at the grid points
* ============================================================================
.include @CARD@

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
* The first model is driven at its pins, as the fitted block responses are
* taken from the pins of the transistor channel.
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

* ----------------------------------------------------------------------------
* Second model, driven from the source EMF
* ----------------------------------------------------------------------------
* The source resistors load the model's input capacitance, as they load the
* transistor channel's gates.
vemfp     emfp    0   dc 0 ac 0.5
vemfn     emfn    0   dc 0 ac 0.5 180
rsourcep  emfp    drivinp  @SOURCE@
rsourcen  emfn    drivinn  @SOURCE@
ndriven   drivinp drivinn drivenp drivenn vctrl squelch vdd 0  anslim_fit
cdrivenp  drivenp 0  150f
cdrivenn  drivenn 0  150f

.control
save inp inn outp outn emfp emfn drivenp drivenn
@POINTS@
.endc
.end
