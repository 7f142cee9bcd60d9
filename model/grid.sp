anslim data path over vctrl and temperature for the model fit
* ============================================================================
* grid.sp                 block responses at forced vctrl
* ============================================================================
.include @HEADER@
.include @NETLIST@

.param vcm = {vdd - 0.2}

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd     0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u
ven       en      0   {vdd}
vsquelch  squelch 0   0
vforce    vctrl   0   0.5

* ----------------------------------------------------------------------------
* Data path of the channel top, vctrl forced
* ----------------------------------------------------------------------------
* The same blocks and wire loads as the anslim subcircuit, with the control
* path replaced by vforce.
vsourcep  emfp  0  dc {vcm} ac 0.5
vsourcen  emfn  0  dc {vcm} ac 0.5 180
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50
xbias     iref vbn vbp en vdd 0                            bias
xcell1    inp inn mid1p mid1n vctrl vbn vdd 0              limiting_cell_input
xcell2    mid1p mid1n mid2p mid2n vctrl vbn vdd 0          limiting_cell
xout      mid2p mid2n outp outn vbn squelch vdd 0          output_stage
cwmid1p   mid1p  0  3f
cwmid1n   mid1n  0  3f
cwmid2p   mid2p  0  3f
cwmid2n   mid2n  0  3f
cwvctrl   vctrl  0  30f
cwvbn     vbn    0  40f
cwvbp     vbp    0  20f
cloadp    outp   0  150f
cloadn    outn   0  150f

* ----------------------------------------------------------------------------
* Output stage alone, driven by a current into its outputs
* ----------------------------------------------------------------------------
bprobecm  probecm 0  v = (v(mid2p) + v(mid2n)) / 2
xprobe    probecm probecm probep proben vbn squelch vdd 0  output_stage
iprobep   0  probep  ac 0.5
iproben   0  proben  ac 0.5 180
cprobep   probep  0  150f
cproben   proben  0  150f

.control
save emfp emfn inp inn mid1p mid1n mid2p mid2n outp outn probep proben vdd
@POINTS@
.endc
.end
