* ============================================================================
* temp_control.sp         PTAT summing amplifier that drives vctrl
* ============================================================================

.include ptat_sensor.sp
.include opamp.sp

* ----------------------------------------------------------------------------
* Temperature control
* ----------------------------------------------------------------------------
.subckt temp_control vctrl vbn vbp en_sensor en_opamp vdd vss
xsensor va    vb    vbp   en_sensor vdd vss                  ptat_sensor
xsum    va    vb    vp    vn    vctrl vbn vbp en_opamp vdd vss summing_network
xopamp  vp    vn    vctrl vbp   en_opamp  vdd vss            opamp
.ends temp_control

* ----------------------------------------------------------------------------
* Summing network
* ----------------------------------------------------------------------------
* Kept apart from the op-amp so that the loop bench can open the loop at
* the op-amp output with this very netlist.
.subckt summing_network va vb vp vn vctrl vbn vbp en vdd vss

* load replica
* Same device as the cells' load PMOS, so vctrl carries its threshold and
* the load overdrive follows temperature alone.
XMrep   vrep  vrep  vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; 60 uA/um, overdrive near 0.35 V at 0 C (pmos l0.13 ss 0c)
XMrs    vrep  vbn   vss   vss  sg13_lv_nmos w=30u   l=0.5u  ng=6   ; 60 uA copy of vbn (nmos l0.5 tt)

* resistors, G = Rf / R1
* The switch opens the path from vdd through the replica and both
* resistors into the sensor, which would draw 1 uA in power-down.
XMsw    vrep  en    vrs   vss  sg13_lv_nmos w=2u    l=0.13u ng=1   ; power-down switch, 1 kohm against 0.27 Mohm
XR1p    va    vp    vss  rppd w=0.5u l=48.4u b=0                   ; R1, 25 kohm, vb gives dV / R1, 15 % of its branch
XRfp    vrs   vp    vss  rppd w=0.5u l=522u  b=0                   ; Rf, 0.27 Mohm, G 10.7
XR1n    vb    vn    vss  rppd w=0.5u l=48.4u b=0                   ; R1, 25 kohm
XRfn    vctrl vn    vss  rppd w=0.5u l=522u  b=0                   ; Rf, 0.27 Mohm

* Cf puts the feedback zero on the pole of R1 against the op-amp input,
* near 20 MHz, inside the loop bandwidth. A larger Cf leaves a pole-zero
* doublet that stretches the wake-up settling past 100 ns.
XCfp    vrep  vp    cap_cmim w=4.5u  l=4.5u                        ; 30 fF, near the op-amp input over G
XCfn    vctrl vn    cap_cmim w=4.5u  l=4.5u                        ; 30 fF

* pedestal
* I0 into vn takes G I0 R1 off vctrl, the sensor difference at 0 C. The
* long device falls 8 % from 0 C to 125 C, which adds to the slope and
* keeps G and the pedestal, with its rppd spread, small.
XMi     vn    vbp   vdd   vdd  sg13_lv_pmos w=22.2u l=6u  ng=5     ; 2.6 uA from the law fit at tt, 133 um2 for matching

.ends summing_network
