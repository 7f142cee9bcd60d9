sensor bench: PTAT difference voltage from 0 C to 125 C in the summing loop
* ============================================================================
* ptat_sensor.sp          sensor slope and straightness over temperature
* ============================================================================

.include ../circuits/bias.sp
.include ../circuits/temp_control.sp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
viref   irs    0      {vdd}
iref    irs    iref   20u
ven     en     0      {vdd}

* ----------------------------------------------------------------------------
* Sensor in the closed summing loop
* ----------------------------------------------------------------------------
* The blocks of temp_control are placed one by one so that va and vb are
* nets of this deck, which a layout fault leaves in reach.
xbias   iref   vbn    vbp    en     vdd    0      bias
xsensor va     vb     vbp    en     vdd    0      ptat_sensor
xsum    va     vb     vp     vn     vctrl  vbn    vbp    en     vdd    0    summing_network
xopamp  vp     vn     vctrl  vbp    en     vdd    0      opamp

.control
save va vb

* The sweep replaces the corner temperature, and every source keeps its
* corner value.
dc temp 0 125 5
let t = "temp-sweep"
let dv = v(va) - v(vb)

* least-squares line
let tmean = mean(t)
let dmean = mean(dv)
let slope = mean((t - tmean) * (dv - dmean)) / mean((t - tmean) * (t - tmean))
let line = dmean + slope * (t - tmean)
let departure = vecmax(abs(dv - line))

* figures
let slope_uv_per_k = slope * 1e6
let departure_mv = departure * 1000
let dv_0c_mv = dv[0] * 1000
let dv_125c_mv = dv[length(dv) - 1] * 1000
let valid = 1
if length(dv) < 26
  echo "error: the temperature sweep stopped early"
  let valid = 0
end
if slope <= 0
  echo "error: the sensor difference does not rise with temperature"
  let valid = 0
end
if valid = 1
  echo "slope_uv_per_k = $&slope_uv_per_k"
  echo "departure_mv = $&departure_mv"
  echo "dv_0c_mv = $&dv_0c_mv"
  echo "dv_125c_mv = $&dv_125c_mv"
end
.endc

.end
