* ============================================================================
* output_stage.sp         CML output stage with squelch
* ============================================================================

.subckt output_stage inp inn outp outn vbn squelch vdd vss

* ----------------------------------------------------------------------------
* Pair and tail
* ----------------------------------------------------------------------------
* The pair runs at gm/ID 8.6 rather than 11. Its gate is the load of cell 2,
* and at gm/ID 11 the channel fell from 4.6 GHz to 3.5 GHz at tt, while the
* lower gm/ID also holds the gain within 1.1 dB for 110 mV of input offset.
XMa     outn   inp    tail   vss    sg13_lv_nmos w=60u   l=0.13u  ng=12       ; gm/ID 8.6, 33 uA/um, fT 31 GHz (nmos l0.13 tt)
XMb     outp   inn    tail   vss    sg13_lv_nmos w=60u   l=0.13u  ng=12       ; gm/ID 8.6, 33 uA/um, fT 31 GHz (nmos l0.13 tt)
XMt     tail   vbn    vss    vss    sg13_lv_nmos w=2000u l=0.5u   ng=400      ; 4 mA, 2 uA/um, 5 um fingers as the vbn diode (nmos l0.5 tt)

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
XRa     vdd    outp   vss           rppd         w=4u    l=1.019u b=0         ; 84 ohm, 0.72 Vppd when fully switched
XRb     vdd    outn   vss           rppd         w=4u    l=1.019u b=0         ; 84 ohm, 0.72 Vppd when fully switched

* ----------------------------------------------------------------------------
* Squelch
* ----------------------------------------------------------------------------
* A high squelch lifts the tail to vdd less one gate-source voltage, so the
* whole tail current flows to vdd, the pair sits in weak inversion and both
* outputs rest near vdd. Data still arriving is attenuated, not blocked: cell
* 2's limited swing turns the pair on at each high half-swing. The outputs
* carry no extra junction.
XMs     vdd    squelch tail   vss    sg13_lv_nmos w=800u  l=0.13u  ng=160     ; 5 uA/um when steering, small-signal gain 42 dB or more below normal at low frequency

.ends output_stage
