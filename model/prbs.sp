anslim channel model, long PRBS eye
* ============================================================================
* prbs.sp                 model eye with a long PRBS through 50 ohm
* ============================================================================
.include @CARD@
.temp @TEMP@

* Trapezoidal steps ring on the model's stage nodes in the flat parts of the
* pattern and shrank the step to a femtosecond, so gear is used as in the
* sign-off runs.
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and control voltage
* ----------------------------------------------------------------------------
vsupply   vdd     0   @VDD@
vsquelch  squelch 0   0
vforce    vctrl   0   @VCTRL@

* ----------------------------------------------------------------------------
* PRBS15, x^15 + x^14 + 1, 50 mVpp differential through 50 ohm each side
* ----------------------------------------------------------------------------
* A generator in XSPICE gates keeps the deck small, where a PWL of the
* pattern would be over a megabyte of deck.
vclock    clock_a 0   pulse(0 1 @HALF@ 5p 5p @HIGH@ @PERIOD@)
aclock    [clock_a] [clock] clock_in
.model clock_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)

aflop1   feed  clock NULL NULL q1 nq1 flop
aflop2   q1    clock NULL NULL q2 nq2 flop
aflop3   q2    clock NULL NULL q3 nq3 flop
aflop4   q3    clock NULL NULL q4 nq4 flop
aflop5   q4    clock NULL NULL q5 nq5 flop
aflop6   q5    clock NULL NULL q6 nq6 flop
aflop7   q6    clock NULL NULL q7 nq7 flop
aflop8   q7    clock NULL NULL q8 nq8 flop
aflop9   q8    clock NULL NULL q9 nq9 flop
aflop10  q9    clock NULL NULL q10 nq10 flop
aflop11  q10   clock NULL NULL q11 nq11 flop
aflop12  q11   clock NULL NULL q12 nq12 flop
aflop13  q12   clock NULL NULL q13 nq13 flop
aflop14  q13   clock NULL NULL q14 nq14 flop
aflop15  q14   clock NULL NULL q15 nq15 flop
afeed     [q14 q15] feed feedback
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model feedback d_xor(rise_delay=1p fall_delay=1p)

adata     [q15 nq15] [emfp emfn] data_out
.model data_out dac_bridge(out_low=@LOW@ out_high=@HIGH_LEVEL@ out_undef=@VCM@ t_rise=@EDGE@ t_fall=@EDGE@)
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50

* ----------------------------------------------------------------------------
* Model into the driver's input
* ----------------------------------------------------------------------------
ndut      inp inn outp outn vctrl squelch vdd 0  anslim_fit
cloadp    outp  0  150f
cloadn    outn  0  150f

.control
save outp outn
tran @STEP@ @STOP@ 0 @STEP@
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
option numdgt=7
wrdata eye.dat vout
.endc
.end
