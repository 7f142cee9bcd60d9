bias copies against their ratios
* ============================================================================
* bias.sp                 bias block copies against their ratios
* ============================================================================
.include ../circuits/bias.sp

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vsupply   vdd     0      {vdd}
vrefsup   refsup  0      {vdd}
iref      refsup  iref   20u
ven       en      0      {vdd}

xbias     iref vbn vbp en vdd 0      bias

* ----------------------------------------------------------------------------
* Copies, each drain held at its own diode's voltage
* ----------------------------------------------------------------------------
* With the drain at the diode's voltage a copy reads the block's ratio
* alone: 5 x 0.2 x iref on vbp and 8 x 5.625 x 0.05 x iref on vbn.
XMpcopy   dp      vbp    vdd    vdd   sg13_lv_pmos w=20u  l=0.5u ng=4     ; 1/5 of the vbp diode
XMncopy   dn      vbn    0      0     sg13_lv_nmos w=22.5u l=0.5u ng=5    ; 1/20 of the vbn diode
Ehold_p   dp      0      vbp    0     1
Ehold_n   dn      0      vbn    0     1

* ----------------------------------------------------------------------------
* Gate loads of the channel
* ----------------------------------------------------------------------------
* 20 fF of vbp wire and the 30 pF of every tail on vbn
Cvbp      vbp     0      20f
Cvbn      vbn     0      30p

.control
op
let vbp_ua = i(Ehold_p) * 1e6
let vbn_ua = -i(Ehold_n) * 1e6
let vbp_error_pct = 100 * abs(vbp_ua / 20 - 1)
let vbn_error_pct = 100 * abs(vbn_ua / 45 - 1)
echo "vbp_copy_ua = $&vbp_ua"
echo "vbn_copy_ua = $&vbn_ua"
echo "vbp_error_pct = $&vbp_error_pct"
echo "vbn_error_pct = $&vbn_error_pct"
.endc

.end
