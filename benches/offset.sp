preamp input-referred offset with the null loop running

* SUPPLIES
* The rail ramps in 10 us and the front end starts from its own power-up. On some mismatch
* samples Newton iteration misses the settled operating point from every set of starting guesses,
* while the same circuit settles in the transient. The figures are taken 1 ms after the ramp,
* once the acquisition has ended and its fast mode has faded.
Vdda vdda 0 PWL(0 0 1u 0 11u {vdd})
Vddl vddl 0 {vdd_logic}

* REFERENCE CURRENT
* 10 uA from the rail with 0.3 V of compliance and 100 MOhm of output resistance
Biref vdda iref I = {10u} * min(1, max(0, (v(vdda) - v(iref)) / 0.3))
Rref vdda iref 100meg

* QUIET HEAD
Vemf emf inn 0
Rhead emf head_mid 250
Lhead head_mid inp 5m

* CHANNEL FRONT END
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

Xbias vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
Xpre vdda 0 inp inn vref out ipre fast g30 g100 g300 preamp
Xcmp vdda 0 out vref ladp ladn icmp acq cmp_out comparator
Xls vddl 0 cmp_out ils ls_out level_shifter

* With the default truncation error some mismatch samples stopped with too small a time step
* when START fell.
.option trtol=1

.control
set num_threads=1
save out vref xpre.hold xpre.rep start acq fast vdda
tran 0.2u 1.01m 0 2u uic

* The bias must have started and the acquisition ended.
let last = length(vdda) - 1
if vdda[last] < 2.9 | start[last] > 0.1*vdda[last] | acq[last] > 0.1*vdda[last] | fast[last] > 0.1*vdda[last]
  echo "error: the front end has not settled by the end of the run"
  quit 1
end

let offset_out = v(out) - v(vref)
let hold_step = v(xpre.hold) - v(xpre.rep)
let offset_avg = 1e9
let diff_avg = 1e9
meas tran offset_avg avg offset_out from=0.91m to=1.01m > /dev/null
meas tran diff_avg avg hold_step from=0.91m to=1.01m > /dev/null
if abs(offset_avg) > 1
  echo "error: offset measure failed"
  quit 1
end
if abs(diff_avg) > 3
  echo "error: hold measure failed"
  quit 1
end

* The correction acts inside the op-amp's first stage, so the op-amp's own offset no longer shows
* between its inputs. The hold capacitor's voltage from its replica shows how far the loop moved
* the trim from its starting point instead.
let offset_mv = offset_avg*1000/30
let null_hold_mv = diff_avg*1000
echo "offset_mv = $&offset_mv"
echo "null_hold_mv = $&null_hold_mv"
.endc

.end
