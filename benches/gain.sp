preamp gain and bandwidth from the head EMF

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

* CHANNEL FRONT END
Xbias vdda 0 iref vref ipre icmp ladp ladn ils start acq fast bias
Xpre vdda 0 inp inn vref out ipre fast preamp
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
save out vref acq start vdda

* OPERATING POINT
* A failed operating point falls back to a short transient that leaves the bias starting, with
* the comparator held and the null loop in its fast mode. The AC analysis below finds the same
* operating point again.
op
if v(vdda) < 1 | v(start) > 0.5*v(vdda) | v(acq) > 0.5*v(vdda)
  echo "error: the operating point has not settled the bias"
  quit 1
end
let offset_mv = (v(out) - v(vref))*1000
echo "offset_mv = $&offset_mv"

* GAIN AND BANDWIDTH
ac dec 50 1k 100meg
let response = mag(v(out) - v(vref))
let gain = -1
let f3db = -1
meas ac gain find response at=10k > /dev/null
let limit = gain/sqrt(2)
meas ac f3db when response=limit fall=1 > /dev/null
if gain < 0
  echo "error: gain measure failed"
  quit 1
end
if f3db < 0
  echo "error: f3db measure failed"
  quit 1
end
let f3db_khz = f3db/1000
echo "gain = $&gain"
echo "f3db_khz = $&f3db_khz"
.endc

.end
