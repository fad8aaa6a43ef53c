Level shifter delays and output levels behind the comparator

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
IREF vdda iref 10u

* BLOCKS
* The comparator's own output stage drives the shifter, so the input edges have the slow,
* 10 uA limited rise and the fast fall that the channel sees.
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

XBIAS vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
XCMP vdda 0 in vref ladp ladn icmp acq cmp comparator
XLS vddl 0 cmp ils dec level_shifter
XRX rx dec vddl 0 sg13g2_inv_1

* LOADS
* The preamplifier is left out, so its PMOS diode is repeated here as the load of IPRE.
* The wire capacitors are the channel's estimates.
XMPRE ipre ipre vdda vdda sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
CCMP cmp 0 15f
CDEC dec 0 10f
CRX rx 0 5f   ; decoder input and wire

* INPUT
* The input starts below the window, where a low comparator output is the only operating point,
* and crosses it both ways at 5 mV/us, the flank of a head pulse.
VDRIVE drive vref PWL(0 -80m 2u -80m 34u 80m 44u 80m 76u -80m 86u -80m)
RIN drive in 1k

* STARTING POINT
* At some crossings Newton iteration from zero misses the settled bias, and the transient op that
* ngspice falls back on leaves START and ACQ high, which holds the comparator. These guesses put
* the first iteration on the settled bias.
.nodeset v(cmp)=0 v(start)=0 v(acq)=0 v(xbias.tacq)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.startb)={vdd} v(xbias.acqb)={vdd}

.control
set num_threads=1
save cmp dec vdda vddl
tran 1n 86u 0 10n

let half_vdda = v(vdda)[0] / 2
let half_vddl = v(vddl)[0] / 2

* EDGES
let cmp_rise = 1e30
let dec_fall = 1e30
let cmp_fall = 1e30
let dec_rise = 1e30
meas tran cmp_rise when v(cmp)=$&half_vdda rise=1 > /dev/null
meas tran dec_fall when v(dec)=$&half_vddl fall=1 > /dev/null
meas tran cmp_fall when v(cmp)=$&half_vdda fall=1 > /dev/null
meas tran dec_rise when v(dec)=$&half_vddl rise=1 > /dev/null

* GLITCHES
* Each input edge must give exactly one output edge, since the decoder counts every one.
let last = length(v(dec)) - 1
let high = v(dec) gt half_vddl
let dec_edges = mean(abs(high[1,last] - high[0,last - 1])) * last

* LEVELS
* Taken over the last 5 us of each state, so a level that creeps is caught at its worst.
let low_level = 1e30
let high_level = -1e30
meas tran low_level max v(dec) from=39u to=44u > /dev/null
meas tran high_level min v(dec) from=81u to=86u > /dev/null

* FAILED MEASURES
let failed = 0
if v(dec)[0] < half_vddl
  echo "error: the output did not start high"
  let failed = failed + 1
end
foreach name cmp_rise dec_fall cmp_fall dec_rise low_level
  if $name > 1e29
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if high_level < -1e29
  echo "error: measure high_level failed"
  let failed = failed + 1
end
if dec_edges <> 2
  echo "error: the output crossed half VDDL $&dec_edges times, not twice"
  let failed = failed + 1
end
if failed > 0
  quit 1
end

* FIGURES
let delay_fall_ns = (dec_fall - cmp_rise) * 1e9
let delay_rise_ns = (dec_rise - cmp_fall) * 1e9
let high_pct = high_level / v(vddl)[0] * 100
let low_mv = low_level * 1e3
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "high_pct = $&high_pct"
echo "low_mv = $&low_mv"
.endc

.end
