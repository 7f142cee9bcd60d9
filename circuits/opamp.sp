* ============================================================================
* opamp.sp                two-stage Miller op-amp, PMOS input
* ============================================================================

.subckt opamp inp inn out vbp en vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMinvp  enb   en    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; logic inverter
XMinvn  enb   en    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; logic inverter
XMst    st    enb   vdd   vdd  sg13_lv_pmos w=20u   l=0.13u ng=4   ; tail switch, 7 mV drop
XMsc    sc    enb   vdd   vdd  sg13_lv_pmos w=8u    l=0.13u ng=2   ; bias switch, 7 mV drop
XMpm    dm    en    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the mirror off
XMpo    o1    en    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the output device off
XMpd    out   enb   vss   vss  sg13_lv_nmos w=8u    l=0.13u ng=2   ; pulls vctrl to vss, 80 ohm against the follower gates at en_bias

* ----------------------------------------------------------------------------
* NMOS bias
* ----------------------------------------------------------------------------
* The op-amp has no vbn pin, so it makes its own sink gate from vbp.
XMbn    nb    vbp   sc    vdd  sg13_lv_pmos w=20u   l=0.5u ng=4    ; 20 uA copy of vbp, charges nb within 10 ns (pmos l0.5 tt)
XMdn    nb    nb    vss   vss  sg13_lv_nmos w=10u   l=0.5u ng=2    ; 2 uA/um, gm/ID 17.4 (nmos l0.5 tt)

* ----------------------------------------------------------------------------
* Input pair, 70 uA
* ----------------------------------------------------------------------------
XMt     tail  vbp   st    vdd  sg13_lv_pmos w=70u   l=0.5u ng=14   ; 1 uA/um copy of vbp (pmos l0.5 tt)
XMin    fa    inn   tail  tail sg13_lv_pmos w=60u   l=0.5u ng=12   ; 0.52 uA/um, gm/ID 18, gm 0.56 mS (pmos l0.5 tt)
XMip    fb    inp   tail  tail sg13_lv_pmos w=60u   l=0.5u ng=12   ; 0.52 uA/um, gm/ID 18, gm 0.56 mS (pmos l0.5 tt)

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* The first stage folds up to a PMOS mirror, so its output sits a PMOS
* gate-source voltage below vdd. A cascode into an NMOS output gate has no
* room at ff and 125 C, where that gate sits near 0.18 V.
XMfa    fa    nb    vss   vss  sg13_lv_nmos w=40u   l=2u   ng=8    ; 41 to 52 uA sink, 80 um2 for matching
XMfb    fb    nb    vss   vss  sg13_lv_nmos w=40u   l=2u   ng=8    ; 41 to 52 uA sink, 80 um2 for matching
XMbc    vcn   vbp   sc    vdd  sg13_lv_pmos w=5u    l=0.5u ng=1    ; 5 uA cascode bias (pmos l0.5 tt)
XMbd    vcn   vcn   cx    vss  sg13_lv_nmos w=2u    l=0.5u ng=1    ; 2.5 uA/um like the cascodes (nmos l0.5 tt)
XMbe    cx    cx    vss   vss  sg13_lv_nmos w=2.5u  l=0.5u ng=1    ; 2 uA/um like nb, sinks held near the nb voltage
XMca    dm    vcn   fa    vss  sg13_lv_nmos w=8u    l=0.5u ng=2    ; cascode, 1.4 to 3 uA/um (nmos l0.5 tt)
XMcb    o1    vcn   fb    vss  sg13_lv_nmos w=8u    l=0.5u ng=2    ; cascode, 1.4 to 3 uA/um (nmos l0.5 tt)
XMma    dm    dm    vdd   vdd  sg13_lv_pmos w=10u   l=0.5u ng=2    ; 2 uA/um, density of the output device (pmos l0.5 tt)
XMmb    o1    dm    vdd   vdd  sg13_lv_pmos w=10u   l=0.5u ng=2    ; 2 uA/um, gm/gds 80 (pmos l0.5 tt)

* ----------------------------------------------------------------------------
* Output stage, 180 uA
* ----------------------------------------------------------------------------
XMo     out   o1    vdd   vdd  sg13_lv_pmos w=100u  l=0.5u ng=20   ; 2 uA/um, gm/ID 12, gm 2.4 mS (pmos l0.5 tt)
XMos    out   nb    vss   vss  sg13_lv_nmos w=85u   l=0.5u ng=17   ; 2 uA/um, 180 uA, vdsat near 0.1 V (nmos l0.5 ss 0c)

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
XRz     o1    cz    vss  rppd w=0.5u l=1u b=0                      ; 0.7 kohm, zero past the second pole
XCc     cz    out   cap_cmim w=11u l=11u                           ; 0.18 pF, loop crossover 20 to 30 MHz at noise gain 11.6

.ends opamp
