anslim gain with one mismatch sample, offset untrimmed
* ============================================================================
* mismatch.sp             channel gain and offset of one sample
* ============================================================================
.include ../circuits/anslim.sp

.param vdd = 1.2
.param vcm = {vdd - 0.2}
.param gain_floor_db = 22

* ----------------------------------------------------------------------------
* Supplies, enables and the gain floor
* ----------------------------------------------------------------------------
vsupply   vdd     0   {vdd}
vrefsup   refsup  0   {vdd}
iref      refsup  iref  20u
ven       en      0   {vdd}
vsquelch  squelch 0   0
vfloor    floor   0   {gain_floor_db}

* ----------------------------------------------------------------------------
* Channel, 50 ohm source, differential 1 V AC on the EMF
* ----------------------------------------------------------------------------
vsourcep  emfp  0  dc {vcm} ac 0.5
vsourcen  emfn  0  dc {vcm} ac 0.5 180
rsourcep  emfp  inp  50
rsourcen  emfn  inn  50
xdut      inp inn outp outn iref en en en squelch vdd 0  anslim
cloadp    outp  0  150f
cloadn    outn  0  150f

.control
save outp outn floor xdut.mid2p xdut.mid2n
let floor_db = 0
op
let stage_offset_mv = 1000 * (v(xdut.mid2p) - v(xdut.mid2n))
let output_offset_mv = 1000 * (v(outp) - v(outn))
let floor_db = v(floor)
print stage_offset_mv output_offset_mv
ac dec 10 1meg 100meg
let channel = db(v(outp) - v(outn))
meas ac gain_db find channel at=10meg
let gain_ok = gain_db ge floor_db
print gain_ok
.endc
.end
