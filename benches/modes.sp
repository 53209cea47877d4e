* modes: the whole cell under all six TLP stress modes
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

* one copy a mode; the stressed pin sees the TLP, the grounded pin is tied
* to ground through a 0 V source, and the other two float through 1 Gohm
.subckt zapped_pad pad vdd vss
xcell pad core vdd vss ain_pad
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
rfloat_pad pad 0 1g
rfloat_vdd vdd 0 1g
rfloat_vss vss 0 1g
.ends zapped_pad

* pad positive, ground grounded
xps pad_ps vdd_ps vss_ps zapped_pad
vtlp_ps source_ps 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp_ps source_ps pad_ps 50
vtie_ps vss_ps 0 0

* pad negative, ground grounded
xns pad_ns vdd_ns vss_ns zapped_pad
vtlp_ns source_ns 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp_ns source_ns pad_ns 50
vtie_ns vss_ns 0 0

* pad positive, supply grounded
xpd pad_pd vdd_pd vss_pd zapped_pad
vtlp_pd source_pd 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp_pd source_pd pad_pd 50
vtie_pd vdd_pd 0 0

* pad negative, supply grounded
xnd pad_nd vdd_nd vss_nd zapped_pad
vtlp_nd source_nd 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp_nd source_nd pad_nd 50
vtie_nd vdd_nd 0 0

* supply positive, ground grounded
xdsp pad_dsp vdd_dsp vss_dsp zapped_pad
vtlp_dsp source_dsp 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp_dsp source_dsp vdd_dsp 50
vtie_dsp vss_dsp 0 0

* supply negative, ground grounded
xdsn pad_dsn vdd_dsn vss_dsn zapped_pad
vtlp_dsn source_dsn 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp_dsn source_dsn vdd_dsn 50
vtie_dsn vss_dsn 0 0

.control
set duts = ( xps.xcell xns.xcell xpd.xcell xnd.xcell xdsp.xcell xdsn.xcell )
.endc
.include $ROOT/benches/kit_diodes.inc

.control
tran 20p 150n

* every mode's supply swing as a magnitude, and the current it was given
let worst = 0
let weakest = 100
foreach mode ps ns pd nd dsp dsn
  let swing = vecmax(abs(v(vdd_$mode) - v(vss_$mode)))
  meas tran delivered avg i(vtlp_$mode) from=90n to=110n
  let given = abs(delivered)
  echo "supply_v_$mode = $&swing"
  echo "current_a_$mode = $&given"
  if swing gt worst
    let worst = swing
  end
  if given lt weakest
    let weakest = given
  end
end

let current_a = weakest
echo "current_a = $&current_a"
if current_a ge 1.33
  echo "supply_peak_v = $&worst"
end
.endc
.end
