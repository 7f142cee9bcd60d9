anslim supply power with data, then power-down current
* ============================================================================
* power.sp                active power and sleep current of the channel
* ============================================================================
.include ../circuits/anslim.sp
.include digital.sp

.param vdd = 1.2
.param vcm = {vdd - 0.2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Only vsupply is counted. The sequencer buffers and the reference current
* have their own sources.
vsupply   vdd     0   {vdd}
vdigital  vdig    0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u

* ----------------------------------------------------------------------------
* Clock, reset and enable
* ----------------------------------------------------------------------------
vclock    clk     0   pulse(0 {vdd} 9.9n 50p 50p 4.95n 10n)
vreset    rst_n   0   pwl(0 0 2n 0 2.05n {vdd})
venable   enable  0   pwl(0 0 20n 0 20.05n {vdd} 400n {vdd} 400.05n 0)

xsequencer  clk rst_n enable en_bias en_sensor en_opamp squelch vdig 0  wakeup_chain

* ----------------------------------------------------------------------------
* Data, 1010 at 5 Gb/s, 50 mVpp differential through 50 ohm each side
* ----------------------------------------------------------------------------
* The data comes as a burst of 300 periods that starts 20 ns before the
* active window and ends with it, because its edges set the time step
* wherever it runs. The inputs hold a static zero outside the burst, which
* leaves the sleep current, a DC figure, unchanged.
vsourcep  emfp  0  pulse({vcm - 0.0125} {vcm + 0.0125} 230n 40p 40p 160p 400p 300)
vsourcen  emfn  0  pulse({vcm + 0.0125} {vcm - 0.0125} 230n 40p 40p 160p 400p 300)
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50

* ----------------------------------------------------------------------------
* Channel into the driver's input
* ----------------------------------------------------------------------------
xdut      inp inn outp outn iref en_bias en_sensor en_opamp squelch vdd 0  anslim
cloadp    outp  0  150f
cloadn    outn  0  150f

.control
save vdd vsupply#branch iref

* ngspice cuts trtol from 7 to 1 in any circuit with XSPICE devices, which
* nearly halves the step on the data edges, so xtrtol restores the default.
set xtrtol=7

* The step limit is kept off the 10 ps grid of the source corners, because
* fixed steps that line up with a corner can end a few zeptoseconds short of
* it and collapse the timestep.
tran 10p 700n 0 99.937p

* The active window holds the last 250 periods of the burst. The sleep
* window opens 200 ns after enable falls.
let supply_w = -v(vdd) * i(vsupply)
meas tran active_w   avg supply_w      from=250n to=350n
meas tran sleep_a    avg i(vsupply)    from=600n to=700n
meas tran iref_v_on  avg v(iref)       from=250n to=350n
meas tran iref_v_off avg v(iref)       from=600n to=700n

let active_mw = active_w * 1e3
let sleep_ua  = -sleep_a * 1e6
print active_mw sleep_ua
.endc
.end
