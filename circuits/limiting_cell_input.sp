* ============================================================================
* limiting_cell_input.sp  first limiting cell, matched input pair
* ============================================================================

.subckt limiting_cell_input inp inn outp outn vctrl vbn vdd vss

* ----------------------------------------------------------------------------
* Stage 1, inputs to n1
* ----------------------------------------------------------------------------
* Only the 50 ohm source drives this pair, so it is twice as long and three
* times the area of the pairs behind it. Its share of the input offset falls
* from 3.4 mV to 1.5 mV sigma, since the kit's 2 nm length shift is 0.8 % of
* current at l=0.26u against 1.5 % at l=0.13u.
XMP1a   n1n    inp    tail1  vss    sg13_lv_nmos w=48u   l=0.26u  ng=12       ; gm/ID 8.4, 24 uA/um, fT 13 GHz, 12.5 um2 (nmos l0.26 tt)
XMP1b   n1p    inn    tail1  vss    sg13_lv_nmos w=48u   l=0.26u  ng=12       ; gm/ID 8.4, 24 uA/um, fT 13 GHz, 12.5 um2 (nmos l0.26 tt)

* Every tail keeps the 5 um finger of the vbn diode. A copy with 10 um
* fingers runs about 30 % above its width ratio in this kit.
XMT1    tail1  vbn    vss    vss    sg13_lv_nmos w=1200u l=0.5u   ng=240      ; 2.3 mA, 2 uA/um, gm/ID 17.4 (nmos l0.5 tt)

* The n1 load is 0.93 of the others because it also carries the feedback
* current, which keeps n1 at the common mode of n2 and n3. Every load is
* 4 um wide, since a 2 um rppd mismatches by 0.9 % and adds 1.5 mV of offset
* a stage, while the wider body adds under 2 fF to the node.
XRT1a   vdd    tap1a  vss           rppd         w=4u    l=1.475u b=0         ; 113 ohm upper load
XRB1a   tap1a  n1p    vss           rppd         w=4u    l=2.21u  b=0         ; 161 ohm lower load
XML1a   tap1a  vctrl  vdd    vdd    sg13_lv_pmos w=76u   l=0.13u  ng=16       ; triode, 0.23 mS/um at 0.35 V overdrive
XRT1b   vdd    tap1b  vss           rppd         w=4u    l=1.475u b=0         ; 113 ohm upper load
XRB1b   tap1b  n1n    vss           rppd         w=4u    l=2.21u  b=0         ; 161 ohm lower load
XML1b   tap1b  vctrl  vdd    vdd    sg13_lv_pmos w=76u   l=0.13u  ng=16       ; triode, 0.23 mS/um at 0.35 V overdrive

* ----------------------------------------------------------------------------
* Stage 2, n1 to n2
* ----------------------------------------------------------------------------
XMP2a   n2n    n1p    tail2  vss    sg13_lv_nmos w=32u   l=0.13u  ng=8        ; gm/ID 8.4, 36 uA/um, fT 33 GHz (nmos l0.13 tt)
XMP2b   n2p    n1n    tail2  vss    sg13_lv_nmos w=32u   l=0.13u  ng=8        ; gm/ID 8.4, 36 uA/um, fT 33 GHz (nmos l0.13 tt)
XMT2    tail2  vbn    vss    vss    sg13_lv_nmos w=1200u l=0.5u   ng=240      ; 2.3 mA, 2 uA/um, gm/ID 17.4 (nmos l0.5 tt)

XRT2a   vdd    tap2a  vss           rppd         w=4u    l=1.61u  b=0         ; 122 ohm upper load
XRB2a   tap2a  n2p    vss           rppd         w=4u    l=2.41u  b=0         ; 174 ohm lower load
XML2a   tap2a  vctrl  vdd    vdd    sg13_lv_pmos w=72u   l=0.13u  ng=16       ; triode, 0.23 mS/um at 0.35 V overdrive
XRT2b   vdd    tap2b  vss           rppd         w=4u    l=1.61u  b=0         ; 122 ohm upper load
XRB2b   tap2b  n2n    vss           rppd         w=4u    l=2.41u  b=0         ; 174 ohm lower load
XML2b   tap2b  vctrl  vdd    vdd    sg13_lv_pmos w=72u   l=0.13u  ng=16       ; triode, 0.23 mS/um at 0.35 V overdrive

* ----------------------------------------------------------------------------
* Stage 3, n2 to the outputs (n3)
* ----------------------------------------------------------------------------
XMP3a   outn   n2p    tail3  vss    sg13_lv_nmos w=32u   l=0.13u  ng=8        ; gm/ID 8.4, 36 uA/um, fT 33 GHz (nmos l0.13 tt)
XMP3b   outp   n2n    tail3  vss    sg13_lv_nmos w=32u   l=0.13u  ng=8        ; gm/ID 8.4, 36 uA/um, fT 33 GHz (nmos l0.13 tt)
XMT3    tail3  vbn    vss    vss    sg13_lv_nmos w=1200u l=0.5u   ng=240      ; 2.3 mA, 2 uA/um, gm/ID 17.4 (nmos l0.5 tt)

XRT3a   vdd    tap3a  vss           rppd         w=4u    l=1.61u  b=0         ; 122 ohm upper load
XRB3a   tap3a  outp   vss           rppd         w=4u    l=2.41u  b=0         ; 174 ohm lower load
XML3a   tap3a  vctrl  vdd    vdd    sg13_lv_pmos w=72u   l=0.13u  ng=16       ; triode, 0.23 mS/um at 0.35 V overdrive
XRT3b   vdd    tap3b  vss           rppd         w=4u    l=1.61u  b=0         ; 122 ohm upper load
XRB3b   tap3b  outn   vss           rppd         w=4u    l=2.41u  b=0         ; 174 ohm lower load
XML3b   tap3b  vctrl  vdd    vdd    sg13_lv_pmos w=72u   l=0.13u  ng=16       ; triode, 0.23 mS/um at 0.35 V overdrive

* ----------------------------------------------------------------------------
* Feedback transconductor, n3 sensed, n1 driven
* ----------------------------------------------------------------------------
* The pair sees the whole offset of the cell's output, up to 0.2 V in cell
* 2, so it runs at gm/ID 10 rather than 14 and stays linear past 0.25 V.
XMFa    n1p    outp   tailf  vss    sg13_lv_nmos w=4u    l=0.13u  ng=2        ; gm/ID 10, 21 uA/um, gm 0.8 mS (nmos l0.13 tt)
XMFb    n1n    outn   tailf  vss    sg13_lv_nmos w=4u    l=0.13u  ng=2        ; gm/ID 10, 21 uA/um, gm 0.8 mS (nmos l0.13 tt)
XMTF    tailf  vbn    vss    vss    sg13_lv_nmos w=75u   l=0.5u   ng=15       ; 150 uA fixed part, 2 uA/um (nmos l0.5 tt)

* adaptive source
* vctrl falls to about 0.2 V at ss, 1.08 V, 0 C, below any NMOS threshold,
* so a wide PMOS follower in weak inversion lifts it by a source-gate
* voltage that falls with temperature. The follower gate sees only vctrl.
XMS     sfoot  vctrl  vshift vshift sg13_lv_pmos w=80u   l=0.5u   ng=16       ; 5 uA follower, 0.07 uA/um, gm/ID 28 (pmos l0.5 tt)

* The foot switch opens the follower in power-down, where vctrl sits at vss
* and the pull-up would otherwise draw 11 uA. It is sized for four times the
* largest follower current, so it stays in triode with a few mV across it.
XMSF    sfoot  vbn    vss    vss    sg13_lv_nmos w=20u   l=0.5u   ng=4        ; 40 uA limit at 2 uA/um, off when vbn is pulled low
XRU     vdd    vshift vss           rppd         w=0.5u  l=153.7u b=0         ; 78 kohm follower pull-up
XMA     tailf  vshift adeg   vss    sg13_lv_nmos w=0.8u  l=0.13u  ng=1        ; 18 uA at 0 C to 44 uA at 125 C, 23 % of the feedback current when hot (tt)
XRD     adeg   afoot  vss           rppd         w=0.5u  l=3.34u  b=0         ; 1.9 kohm degeneration, 0.08 V at 125 C

* With the follower open in power-down, vshift rises to vdd and the adaptive
* source would carry the feedback pair's current from the idle loads, so its
* foot opens with vbn too.
XMAF    afoot  vbn    vss    vss    sg13_lv_nmos w=65u   l=0.5u   ng=13       ; 130 uA limit at 2 uA/um, three times the largest adaptive current

.ends limiting_cell_input
