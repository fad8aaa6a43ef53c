comparator window, the comparator alone

* SUPPLY AND BIAS
* Ideal stand-ins for the bias block: the ladder currents at both ends and VREF on the midpoint.
Vdda vdda 0 {vdd}
Vref vref 0 {0.36*vdd}
Icmp icmp 0 10u
Iladp vdda ladp 10u
Iladn ladn 0 10u
Vhold hold 0 0

* INPUT
* A slow triangle about VREF from below the window, where OUT low is the only solution.
Vtri drive vref PWL(0 -80m 5u -80m 165u 80m 325u -80m)
Rin drive in 1k

Xcmp vdda 0 in vref ladp ladn icmp hold out comparator
Cload out 0 10f

.nodeset v(out)=0

.control
set num_threads=1
save in vref out vdda

tran 1n 325u 0 100n
let vd = v(in) - v(vref)
let half = v(vdda)[0] / 2
let trip_up = 1e30
let trip_down = 1e30
meas tran trip_up find vd when v(out)=$&half rise=1 > /dev/null
meas tran trip_down find vd when v(out)=$&half fall=1 > /dev/null
if v(out)[0] > half
  echo "error: OUT did not start low"
  quit 1
end
if trip_up > 1e29 | trip_down > 1e29
  echo "error: a trip point was not found"
  quit 1
end

let window_mv = (trip_up - trip_down) * 1e3
let trip_up_mv = trip_up * 1e3
let trip_down_mv = trip_down * 1e3
echo "window_mv = $&window_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
.endc

.end
