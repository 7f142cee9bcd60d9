* ============================================================================
* bias.sp                 reference mirrors, tail trim and power-down
* ============================================================================

.subckt bias iref vbn vbp irep en vdd vss
xmirrors iref nref vbn vbp irep trim en enb vdd vss        bias_mirrors
xtrim    iref nref vbn vbp trim en enb vdd vss             tail_trim
.ends bias

* ----------------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------------
.subckt bias_mirrors iref nref vbn vbp irep trim en enb vdd vss

* reference
* The reference is a stacked diode so that the upper device gives the cascode
* gate of every copy. It stays on in power-down because iref comes from its
* own supply. Its mismatch moves every current in the channel, and vctrl
* through the pedestal (1 % of pedestal current is 7 mV of vctrl), so the
* diode and its copies are 2 um long. The cascodes stay short, because a
* larger gate on iref makes the enable kick take 200 ns to recover.
XMrefc  iref  iref  nref  vss  sg13_lv_nmos w=10u   l=0.5u ng=2   ; 2 uA/um, gm/ID 17.4, cascode gate (nmos l0.5 tt)
XMref   nref  nref  vss   vss  sg13_lv_nmos w=40u   l=2u   ng=8   ; 0.5 uA/um, 80 um2 for matching

* enable
XMinvp  enb   en    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; logic inverter
XMinvn  enb   en    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; logic inverter

* vbp branch, 100 uA
* The cascodes hold every copy's drain at the reference diode voltage,
* because the NMOS gm/gds is only 24 to 30 and an open copy would run high.
XMpm    pm1   nref  vss   vss  sg13_lv_nmos w=200u  l=2u   ng=40  ; 5x reference
XMpc    pm2   iref  pm1   vss  sg13_lv_nmos w=50u   l=0.5u ng=10  ; cascode, 2 uA/um like the stack top
XMps    vbp   en    pm2   vss  sg13_lv_nmos w=10u   l=0.13u ng=2  ; enable switch, triode
XMpd    vbp   vbp   vdd   vdd  sg13_lv_pmos w=100u  l=0.5u ng=20  ; 1 uA/um, gm/ID 14.7, 1.5 mS (pmos l0.5 tt)
XMpu    vbp   en    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; power-down pull-up

* vbn branch
* The tails of both cells and the output stage put about 30 pF on vbn. Its
* source runs at 4 uA/um from a gate of its own, so it loads that gate with
* 1.2 pF instead of loading vbp with 4 pF. The source carries the largest
* diode current that any corner needs, and the trim sink takes back the
* rest, so the diode still sets vbn on its own within 20 ns of en_bias.
XMqm    qm1   nref  vss   vss  sg13_lv_nmos w=320u  l=2u   ng=64  ; 8x reference
XMqc    qm2   iref  qm1   vss  sg13_lv_nmos w=80u   l=0.5u ng=16  ; cascode, 2 uA/um like the stack top
XMqs    pb    en    qm2   vss  sg13_lv_nmos w=20u   l=0.13u ng=4  ; enable switch, triode
XMqd    pb    pb    vdd   vdd  sg13_lv_pmos w=40u   l=0.5u ng=8   ; 4 uA/um, gm/ID 8.3 (pmos l0.5 tt)
XMqu    pb    en    vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; power-down pull-up
XMns    vbn   pb    vdd   vdd  sg13_lv_pmos w=262u  l=0.5u ng=52  ; 6.6x its diode, 1.05 mA (pmos l0.5 tt)
XMnd    vbn   vbn   vss   vss  sg13_lv_nmos w=450u  l=0.5u ng=90  ; 2 uA/um, 15 mS into 30 pF (nmos l0.5 tt)
XMnu    vbn   enb   vss   vss  sg13_lv_nmos w=4u    l=0.13u ng=1  ; power-down pull-down

* trim sink
XMcd    vbn   trim  vss   vss  sg13_lv_nmos w=10u   l=0.5u ng=2   ; 0.1 to 0.55 mA off the diode, gm 1.5 mS at 0.3 mA (nmos l0.5 tt)

* load replica sink, 60 uA
* The sink of the summing network's load replica is a cascoded copy of the
* reference, so the load overdrive that it sets is free of the supply.
XMlm    lm1   nref  vss   vss  sg13_lv_nmos w=120u  l=2u   ng=24  ; 3x reference
XMlc    lm2   iref  lm1   vss  sg13_lv_nmos w=30u   l=0.5u ng=6   ; cascode, 2 uA/um like the stack top
XMls    irep  en    lm2   vss  sg13_lv_nmos w=6u    l=0.13u ng=1  ; enable switch, triode

.ends bias_mirrors

* ----------------------------------------------------------------------------
* Tail trim
* ----------------------------------------------------------------------------
* A tail with the stages' finger, fed from vbn, drives a pair device with its
* gate at the stages' common mode, so its drain follows the supply as every
* tail's does. The amplifier holds its load drop equal to a reference current
* in twice the load, and the trim sink takes the difference off the vbn
* diode. Every tail then carries the 120 uA replica current times its ratio,
* near the 1.08 V current of the slow corner, at either supply end.
.subckt tail_trim iref nref vbn vbp trim en enb vdd vss

* replica half stage, 1/16 of a stage
* The load is tapped at the stages' 0.24 V drop for the pair's gate. The
* lower part puts the drain 0.7 V under vdd, where the amplifier's PMOS
* pair still has room at ss and 1.08 V.
XRrt    vdd   xt    vss  rppd w=1u l=7u  b=0                        ; 2 kohm, 0.24 V at 120 uA
XRrb    xt    xr    vss  rppd w=1u l=13u b=0                        ; 3.7 kohm
XMrp    xr    xt    rt    vss  sg13_lv_nmos w=4u    l=0.13u ng=1    ; one finger of a stage pair, same density
XMrt    rt    vbn   vss   vss  sg13_lv_nmos w=75u   l=0.5u  ng=15   ; 1/16 of a stage tail

* reference drop, two replica loads at half the current
XRya    vdd   y1    vss  rppd w=1u l=7u  b=0                        ; as XRrt
XRyb    y1    y2    vss  rppd w=1u l=13u b=0                        ; as XRrb
XRyc    y2    y3    vss  rppd w=1u l=7u  b=0                        ; as XRrt
XRyd    y3    yr    vss  rppd w=1u l=13u b=0                        ; as XRrb
XMym    ym1   nref  vss   vss  sg13_lv_nmos w=120u  l=2u   ng=24    ; 3x reference, 60 uA
XMyc    ym2   iref  ym1   vss  sg13_lv_nmos w=30u   l=0.5u ng=6     ; cascode, 2 uA/um like the stack top
XMys    yr    en    ym2   vss  sg13_lv_nmos w=6u    l=0.13u ng=1    ; enable switch, triode

* error amplifier, 20 uA
XMat    at    vbp   vdd   vdd  sg13_lv_pmos w=20u   l=0.5u ng=4     ; 1 uA/um copy of vbp (pmos l0.5 tt)
XMax    trim  xr    at    vdd  sg13_lv_pmos w=20u   l=1u   ng=2     ; 0.5 uA/um, weak inversion
XMay    dm    yr    at    vdd  sg13_lv_pmos w=20u   l=1u   ng=2     ; 0.5 uA/um, weak inversion
XMmd    dm    dm    vss   vss  sg13_lv_nmos w=4u    l=2u   ng=1     ; mirror, near the trim sink's gate voltage
XMmo    trim  dm    vss   vss  sg13_lv_nmos w=4u    l=2u   ng=1     ; mirror output
XMad    trim  enb   iref  vss  sg13_lv_nmos w=1u    l=0.13u ng=1    ; power-down preset near the trim sink's working gate
XRt     trim  tz    vss  rppd w=1u l=15u b=0                        ; 4 kohm, zero near 40 MHz
XCt     tz    vss   cap_cmim w=25u l=25u                          ; 0.94 pF, dominant pole

.ends tail_trim
