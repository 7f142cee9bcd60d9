anslim eye at 5 Gb/s with PRBS7 at 50 mVpp
* ============================================================================
* eye.sp                  channel eye, PRBS7 through 50 ohm
* ============================================================================
.include ../circuits/anslim.sp
.include eye_stimulus.inc

* ----------------------------------------------------------------------------
* Source resistors, channel and the driver's input
* ----------------------------------------------------------------------------
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50
xdut      inp inn outp outn iref en en en squelch vdd 0  anslim
cloadp    outp  0  150f
cloadn    outn  0  150f
.end
