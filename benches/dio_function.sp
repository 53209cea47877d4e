* dio_function: A through PAD to Y at 25 MHz into 15 pF, PAD driven from outside, IE low
.include $ROOT/benches/dio_core.inc
.include $ROOT/benches/dio_pad.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
vsupply vdd 0 {vdd}

* Y into a core inverter
xload y vdd 0 dio_core_load
cload pad 0 15p

* core inputs through core buffers, 40 ns bits
* 0 to 40 ns settles with A low. Bits 1 to 8 run with DS low and bits 9 to 16
* with DS high, both 1 0 1 1 0 0 1 0 on A. From 680 ns OE is low and PAD is
* driven from outside with the same bits 17 to 24, and from 1000 ns IE is low
* with PAD high for bit 25 and low for bit 26.
va a_source 0 pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0 120n 0 120.2n {vdd} 200n {vdd} 200.2n 0
+ 280n 0 280.2n {vdd} 320n {vdd} 320.2n 0 360n 0 360.2n {vdd} 400n {vdd} 400.2n 0 440n 0 440.2n {vdd}
+ 520n {vdd} 520.2n 0 600n 0 600.2n {vdd} 640n {vdd} 640.2n 0)
vds ds_source 0 pwl(0 0 360n 0 360.2n {vdd})
voe oe_source 0 pwl(0 {vdd} 680n {vdd} 680.2n 0)
vie ie_source 0 pwl(0 {vdd} 1000n {vdd} 1000.2n 0)
xbuffer_a a_source a vdd 0 dio_core_buffer
xbuffer_ds ds_source ds vdd 0 dio_core_buffer
xbuffer_oe oe_source oe vdd 0 dio_core_buffer
xbuffer_ie ie_source ie vdd 0 dio_core_buffer
vpu pu 0 0
vpd pd 0 0

* outside driver, 50 ohm with 1 ns edges, switched onto PAD while OE is low
vext external 0 pwl(0 0 680n 0 681n {vdd} 720n {vdd} 721n 0 760n 0 761n {vdd} 840n {vdd} 841n 0
+ 920n 0 921n {vdd} 960n {vdd} 961n 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0)
rext external external_out 50
sext external_out pad 0 oe_source outside
.model outside sw vt={-vdd/2} vh=0 ron=1m roff=1g

.control
tran 1n 1080n
if time[length(time) - 1] lt 1079n
  quit 1
end

* Each bit is sampled 1 ns before its end and must be within 10 % of the rail
* that A (or the outside driver while OE is low) gave at mid-bit, and Y low
* while IE is low.
let rail = v(vdd)[length(time) - 1]
let wrong = 0
let failed = 0
let bit = 1
while bit le 26
  let middle = 40n*bit + 20n
  let sample = 40n*bit + 39n
  let stimulus_a = -1000
  let stimulus_outside = -1000
  let enable_output = -1000
  let enable_input = -1000
  let level = -1000
  meas tran stimulus_a find v(a) at=$&middle
  meas tran stimulus_outside find v(external) at=$&middle
  meas tran enable_output find v(oe) at=$&middle
  meas tran enable_input find v(ie) at=$&middle
  meas tran level find v(y) at=$&sample
  * a failed measure keeps the -1000 it was given
  if stimulus_a lt -999 or stimulus_outside lt -999 or enable_output lt -999 or enable_input lt -999 or level lt -999
    let failed = failed + 1
  end
  let stimulus = stimulus_outside
  if enable_output gt rail/2
    let stimulus = stimulus_a
  end
  let expected = stimulus gt rail/2 and enable_input gt rail/2
  if expected
    if level lt 0.9*rail
      let wrong = wrong + 1
    end
  else
    if level gt 0.1*rail
      let wrong = wrong + 1
    end
  end
  let bit = bit + 1
end
if failed = 0
  echo "wrong_samples = $&wrong"
end
.endc
.end
