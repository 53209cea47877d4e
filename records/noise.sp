* noise: noise density at the input gate, pad driven from 0 ohm at half supply
.include $ROOT/benches/pad_under_test.inc

* KLU refuses .noise, so the sparse solver is asked for here whatever the default.
.options sparse

vpad pad 0 dc {vdd/2} ac 1
vsupply vdd 0 {vdd}

* resistance seen at the input gate, pad grounded for AC
icore 0 core dc 0 ac 0

* circuit temperature as a node voltage, for the thermal reference
bcelsius celsius 0 v=temper

.control
* Plot names are numbered afresh in each run, so scalars cross plots as text.
op
let temp_k = v(celsius) + 273.15
set temp_k = "$&temp_k"

* gain and resistance at the gate at 1 Hz
ac lin 1 1 1
let gain = real(v(core))
echo "gain = $&gain"
alter @vpad[acmag] = 0
alter @icore[acmag] = 1
ac lin 1 1 1
let core_ohm = real(v(core))
let thermal_nv_rthz = sqrt(4*boltz*$temp_k*core_ohm)*1e9
echo "core_ohm = $&core_ohm"
echo "thermal_nv_rthz = $&thermal_nv_rthz"
alter @vpad[acmag] = 1
alter @icore[acmag] = 0

* output density, 5 points a decade
noise v(core) vpad dec 5 1 100meg
setplot previous
let core_nv_rthz = onoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata noise.txt core_nv_rthz
let points = length(frequency)
let low_hz = frequency[0]
let low_nv_rthz = core_nv_rthz[0]
let khz_hz = frequency[15]
let khz_nv_rthz = core_nv_rthz[15]
echo "points = $&points"
echo "low_hz = $&low_hz"
echo "low_nv_rthz = $&low_nv_rthz"
echo "khz_hz = $&khz_hz"
echo "khz_nv_rthz = $&khz_nv_rthz"
.endc
.end
