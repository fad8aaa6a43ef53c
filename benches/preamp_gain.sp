preamp gain from the head EMF, the preamplifier alone

* SUPPLY AND BIAS
* Ideal stand-ins for the bias block, which is not part of this cell.
Vdda vdda 0 {vdd}
Vref vref 0 {0.36*vdd}
Ipre ipre 0 10u
Vfast fast 0 0

* HEAD
Vemf emf inn dc 0 ac 1
Rhead emf head_mid 250
Lhead head_mid inp 5m

Xpre vdda 0 inp inn vref out ipre fast vdda 0 0 preamp

* STARTING POINT
.nodeset v(out)={0.36*vdd} v(xpre.plus)={0.36*vdd} v(xpre.minus)={0.36*vdd}
.nodeset v(xpre.hold)={vdd - 1.65} v(xpre.fade)=0

.control
save out vref

op
let offset_mv = (v(out) - v(vref))*1000
if abs(offset_mv) > 50
  echo "error: the null loop has not settled in the operating point"
  quit 1
end
echo "offset_mv = $&offset_mv"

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
