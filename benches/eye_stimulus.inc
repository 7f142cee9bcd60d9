* ============================================================================
* eye_stimulus.inc        PRBS7 source, supplies and eye measure
* ============================================================================
* Shared by the eye deck and the testbench schematic, whose netlists differ
* only in how they place the channel, its source resistors and its load.
.param vdd = 1.2
.param vcm = {vdd - 0.2}
.param eye_floor_pct = 70
.param dcd_limit_pct = 10

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
vsupply   vdd     0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u
ven       en      0   {vdd}
vsquelch  squelch 0   0
vfloor    floor   0   {eye_floor_pct}
vdcd      dcdlim  0   {dcd_limit_pct}

* ----------------------------------------------------------------------------
* PRBS7 source, x^7 + x^6 + 1, 200 ps bits
* ----------------------------------------------------------------------------
vclock    clock_a 0   pulse(0 1 100p 10p 10p 90p 200p)
aclock    [clock_a] [clock] clock_in
.model clock_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)

aflop1    feed clock NULL NULL q1 nq1 flop
aflop2    q1   clock NULL NULL q2 nq2 flop
aflop3    q2   clock NULL NULL q3 nq3 flop
aflop4    q3   clock NULL NULL q4 nq4 flop
aflop5    q4   clock NULL NULL q5 nq5 flop
aflop6    q5   clock NULL NULL q6 nq6 flop
aflop7    q6   clock NULL NULL q7 nq7 flop
afeed     [q6 q7] feed feedback
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model feedback d_xor(rise_delay=1p fall_delay=1p)

* 40 ps edges, 25 mV each side about the CML level
adata     [q7 nq7] [emfp emfn] data_out
.model data_out dac_bridge(out_low={vcm - 0.0125} out_high={vcm + 0.0125} out_undef={vcm} t_rise=40p t_fall=40p)

* ----------------------------------------------------------------------------
* Eye record
* ----------------------------------------------------------------------------
.control
save outp outn
* The step limit keeps the flat tops resolved for the eye measure.
tran 2p 63n 0 5p
let vout = v(outp) - v(outn)
wrdata eye.dat vout
meas tran swing_pp pp vout from=10n to=63n
.endc
