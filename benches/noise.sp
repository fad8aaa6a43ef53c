preamp input-referred noise at the 300 step

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 50meg
Cref iref 0 2p

* HEAD
Vemf emf inn dc 0 ac 1
Rhead emf head_mid 250
Lhead head_mid inp 5m

* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=2
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

* CHANNEL FRONT END
Xbias vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
Xpre vdda 0 inp inn vref out ipre fast g30 g100 g300 preamp
Xcmp vdda 0 out vref ladp ladn icmp acq cmp_out comparator
Xls vddl 0 cmp_out ils ls_out level_shifter
.nodeset v(cmp_out)=0

* STARTING POINT
* The null loop holds nA currents behind an 80 pF node, and Newton iteration from zero often
* fails on it. These guesses put the first iteration near the quiet operating point.
.nodeset v(vref)={0.36*vdd} v(out)={0.36*vdd} v(xpre.plus)={0.36*vdd} v(xpre.minus)={0.36*vdd}
.nodeset v(xpre.hold)={vdd - 1.65} v(xpre.fade)=0
* The start-up circuit settled: without these, gmin stepping failed at some crossings of supply
* and temperature and ngspice fell back to a transient that left START high.
.nodeset v(start)=0 v(acq)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd}

.control

op
if v(vdda) < 1 | v(start) > 0.5*v(vdda) | v(acq) > 0.5*v(vdda)
  echo "error: the operating point has not settled the bias"
  quit 1
end

* INPUT-REFERRED NOISE
* An estimate from .noise, referred to the head EMF through the whole response, which holds the
* null loop's corner near 10 Hz and the roll-off near 23 kHz.
noise v(out, vref) Vemf dec 20 100 100k
setplot noise2
let noise_300_uv = inoise_total*1e6
let output_noise_300_mv = onoise_total*1e3
if noise_300_uv <= 0
  echo "error: noise integral is empty"
  quit 1
end
echo "noise_300_uv = $&noise_300_uv"
echo "output_noise_300_mv = $&output_noise_300_mv"
.endc

.end
