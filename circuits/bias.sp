* ============================================================================
* bias.sp                 reference mirrors and power-down of the channel
* ============================================================================

.subckt bias iref vbn vbp en vdd vss

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* The reference is a stacked diode so that the upper device gives the cascode
* gate of every copy. It stays on in power-down because iref comes from its
* own supply. Its mismatch moves every current in the channel, and vctrl
* through the pedestal (1 % of pedestal current is 7 mV of vctrl), so the
* diode and its copies are 2 um long. The cascodes stay short, because a
* larger gate on iref makes the enable kick take 200 ns to recover.
XMrefc  iref  iref  nref  vss  sg13_lv_nmos w=10u   l=0.5u ng=2   ; 2 uA/um, gm/ID 17.4, cascode gate (nmos l0.5 tt)
XMref   nref  nref  vss   vss  sg13_lv_nmos w=40u   l=2u   ng=8   ; 0.5 uA/um, 80 um2 for matching

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMinvp  enb   en    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; logic inverter
XMinvn  enb   en    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; logic inverter

* ----------------------------------------------------------------------------
* vbp branch, 100 uA
* ----------------------------------------------------------------------------
* The cascodes hold every copy's drain at the reference diode voltage,
* because the NMOS gm/gds is only 24 to 30 and an open copy would run high.
XMpm    pm1   nref  vss   vss  sg13_lv_nmos w=200u  l=2u   ng=40  ; 5x reference
XMpc    pm2   iref  pm1   vss  sg13_lv_nmos w=50u   l=0.5u ng=10  ; cascode, 2 uA/um like the stack top
XMps    vbp   en    pm2   vss  sg13_lv_nmos w=10u   l=0.13u ng=2  ; enable switch, triode
XMpd    vbp   vbp   vdd   vdd  sg13_lv_pmos w=100u  l=0.5u ng=20  ; 1 uA/um, gm/ID 14.7, 1.5 mS (pmos l0.5 tt)
XMpu    vbp   en    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; power-down pull-up

* ----------------------------------------------------------------------------
* vbn branch, 900 uA
* ----------------------------------------------------------------------------
* The tails of both cells and the output stage put about 30 pF on vbn. Its
* source runs at 4 uA/um from a gate of its own, so it loads that gate with
* 1.2 pF instead of loading vbp with 4 pF. At 1.08 V the 4 uA/um diode still
* leaves the NMOS copy its reference drain voltage.
XMqm    qm1   nref  vss   vss  sg13_lv_nmos w=320u  l=2u   ng=64  ; 8x reference
XMqc    qm2   iref  qm1   vss  sg13_lv_nmos w=80u   l=0.5u ng=16  ; cascode, 2 uA/um like the stack top
XMqs    pb    en    qm2   vss  sg13_lv_nmos w=20u   l=0.13u ng=4  ; enable switch, triode
XMqd    pb    pb    vdd   vdd  sg13_lv_pmos w=40u   l=0.5u ng=8   ; 4 uA/um, gm/ID 8.3 (pmos l0.5 tt)
XMqu    pb    en    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; power-down pull-up
XMns    vbn   pb    vdd   vdd  sg13_lv_pmos w=225u  l=0.5u ng=45  ; 5.6x its diode, 900 uA (pmos l0.5 tt)
XMnd    vbn   vbn   vss   vss  sg13_lv_nmos w=450u  l=0.5u ng=90  ; 2 uA/um, 15 mS into 30 pF (nmos l0.5 tt)
XMnu    vbn   enb   vss   vss  sg13_lv_nmos w=4u    l=0.13u ng=1  ; power-down pull-down

.ends bias
