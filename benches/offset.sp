preamp input-referred offset with the null loop running

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 50meg
Cref iref 0 2p

* QUIET HEAD
Vemf emf inn 0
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
save out vref xpre.plus xpre.minus start acq vdda
tran 100n 20u
* A failed operating point falls back to a short transient that leaves the bias starting.
if vdda[0] < 1 | start[0] > 0.5*vdda[0] | acq[0] > 0.5*vdda[0]
  echo "error: the operating point has not settled the bias"
  quit 1
end
let offset_out = v(out) - v(vref)
let input_diff = v(xpre.plus) - v(xpre.minus)
let offset_avg = 1e9
let diff_avg = 1e9
meas tran offset_avg avg offset_out from=10u to=20u > /dev/null
meas tran diff_avg avg input_diff from=10u to=20u > /dev/null
if abs(offset_avg) > 1
  echo "error: offset measure failed"
  quit 1
end
if abs(diff_avg) > 1
  echo "error: input difference measure failed"
  quit 1
end

* The op-amp alone would put 31 times its input difference on OUT. The loop removes that, and
* the figure gives it referred to the head EMF like offset_mv.
let offset_mv = offset_avg*1000/30
let null_correction_mv = -diff_avg*31000/30
echo "offset_mv = $&offset_mv"
echo "null_correction_mv = $&null_correction_mv"
.endc

.end
