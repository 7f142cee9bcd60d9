* ============================================================================
* load_probe.inc          threshold probe of the load PMOS
* ============================================================================
* One load device of the cells (16 fingers of 4.5 um at l=0.13u), held in
* triode at 50 mV from source to drain while its source-gate voltage is
* swept. The threshold is read by linear extrapolation at peak gm, the
* threshold that sets the conductance of a load device in triode, so the
* load overdrive and the triode margin of every bench use the same one.
.subckt load_probe d g s
XMprobe d     g     s     s     sg13_lv_pmos w=72u l=0.13u ng=16   ; one load device, 4.5 um fingers
.ends load_probe
