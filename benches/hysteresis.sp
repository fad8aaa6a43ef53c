Comparator hysteresis and delay

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
IREF vdda iref 10u

* BLOCKS
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

XBIAS vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
XCMP vdda 0 in vref ladp ladn icmp acq out comparator
XLS vddl 0 out ils shifted level_shifter

* LOADS
* The preamplifier is left out, so its PMOS diode is repeated here as the load of IPRE.
XMPRE ipre ipre vdda vdda sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XRX rx shifted vddl 0 sg13g2_inv_1
CRX rx 0 2f   ; decoder input and wire

* INPUT
* The operating point of the bias needs gmin stepping, which drops the nodeset, so the input
* starts below the window where OUT low is the only solution. A slow triangle gives the trip
* points in a first run, and ramps of 5 and 25 mV/us give the delays in a second one, all
* referred to VREF. The ramps need a 10 ns step and the triangle does not, so the two runs
* take a third of the time of one.
.param phase=1
.if (phase == 1)
VTRI drive vref PWL(0 -80m 5u -80m 165u 80m 325u -80m)
.else
VTRI drive vref PWL(0 -80m 5u -80m 37u 80m 42u 80m 74u -80m 79u -80m
+ 85.4u 80m 90.4u 80m 96.8u -80m 102u -80m)
.endif
RIN drive in 1k

.nodeset v(out)=0
* The start-up circuit settled: without these, gmin stepping failed at some crossings of supply
* and temperature and ngspice fell back to a transient that left START high.
.nodeset v(start)=0 v(acq)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd}

.control
set num_threads=1
save in vref out vdda

* TRIP POINTS
tran 1n 325u 0 100n
let vd = v(in) - v(vref)
let half = v(vdda)[0] / 2
let out_start = v(out)[0]
let trip_up = 1e30
let trip_down = 1e30
* Measure results go to /dev/null so that only the figures below are printed.
meas tran trip_up find vd when v(out)=$&half rise=1 > /dev/null
meas tran trip_down find vd when v(out)=$&half fall=1 > /dev/null
set trip_plot = "$curplot"

* RAMP CROSSINGS
alterparam phase=2
reset
tran 1n 102u 0 10n
let vd = v(in) - v(vref)
let half = v(vdda)[0] / 2
let up = {$trip_plot}.trip_up
let triangle_start = {$trip_plot}.out_start
let down = {$trip_plot}.trip_down
let in_up_5 = 1e30
let out_up_5 = 1e30
let in_down_5 = 1e30
let out_down_5 = 1e30
let in_up_25 = 1e30
let out_up_25 = 1e30
let in_down_25 = 1e30
let out_down_25 = 1e30
meas tran in_up_5 when vd=$&up rise=1 td=5u > /dev/null
meas tran out_up_5 when v(out)=$&half rise=1 td=5u > /dev/null
meas tran in_down_5 when vd=$&down fall=1 td=42u > /dev/null
meas tran out_down_5 when v(out)=$&half fall=1 td=42u > /dev/null
meas tran in_up_25 when vd=$&up rise=1 td=79u > /dev/null
meas tran out_up_25 when v(out)=$&half rise=1 td=79u > /dev/null
meas tran in_down_25 when vd=$&down fall=1 td=90.4u > /dev/null
meas tran out_down_25 when v(out)=$&half fall=1 td=90.4u > /dev/null
let trip_up = up
let trip_down = down

* FAILED MEASURES
let failed = 0
if triangle_start > half | v(out)[0] > half
  echo "error: OUT did not start low"
  let failed = failed + 1
end
foreach name trip_up trip_down in_up_5 out_up_5 in_down_5 out_down_5 in_up_25 out_up_25 in_down_25 out_down_25
  if $name > 1e29
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* FIGURES
let window_mv = (trip_up - trip_down) * 1e3
let trip_up_mv = trip_up * 1e3
let trip_down_mv = trip_down * 1e3
let delay_up_5_us = (out_up_5 - in_up_5) * 1e6
let delay_down_5_us = (out_down_5 - in_down_5) * 1e6
let delay_up_25_us = (out_up_25 - in_up_25) * 1e6
let delay_down_25_us = (out_down_25 - in_down_25) * 1e6
echo "window_mv = $&window_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "delay_up_5_us = $&delay_up_5_us"
echo "delay_down_5_us = $&delay_down_5_us"
echo "delay_up_25_us = $&delay_up_25_us"
echo "delay_down_25_us = $&delay_down_25_us"
.endc

.end
