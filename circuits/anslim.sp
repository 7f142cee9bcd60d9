* ============================================================================
* anslim.sp               limiting pre-driver channel, top level
* ============================================================================

.include bias.sp
.include temp_control.sp
.include limiting_cell_input.sp
.include limiting_cell.sp
.include output_stage.sp

.subckt anslim inp inn outp outn iref en_bias en_sensor en_opamp squelch vdd vss

* ----------------------------------------------------------------------------
* Bias and temperature control
* ----------------------------------------------------------------------------
xbias   iref vbn vbp en_bias vdd vss                       bias
xtemp   vctrl vbn vbp en_sensor en_opamp vdd vss           temp_control

* ----------------------------------------------------------------------------
* Data path
* ----------------------------------------------------------------------------
xcell1  inp inn mid1p mid1n vctrl vbn vdd vss              limiting_cell_input
xcell2  mid1p mid1n mid2p mid2n vctrl vbn vdd vss          limiting_cell
xout    mid2p mid2n outp outn vbn squelch vdd vss          output_stage

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* Cell to cell runs are about 30 um of Metal2 at 0.1 fF/um each side.
Cw_mid1p  mid1p  vss  3f      ; wire estimate
Cw_mid1n  mid1n  vss  3f      ; wire estimate
Cw_mid2p  mid2p  vss  3f      ; wire estimate
Cw_mid2n  mid2n  vss  3f      ; wire estimate
Cw_vctrl  vctrl  vss  30f     ; wire estimate, 300 um to both cells
Cw_vbn    vbn    vss  40f     ; wire estimate, 400 um to every tail
Cw_vbp    vbp    vss  20f     ; wire estimate, 200 um to sensor and op-amp

.ends anslim
