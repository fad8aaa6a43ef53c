read channel power-up on a 10 us ramp, for the datasheet
.param ramp_us=10
.param t_end={ramp_us*1u + 1301u}

* SUPPLIES
* The DC value is the full rail, so the operating point in the control block is the settled channel.
Vsup vdda 0 DC {vdd} PWL(0 0 1u 0 {1u + ramp_us*1u} {vdd})
Vlog vddl 0 {vdd_logic}

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance and 100 MOhm of output resistance. The operating
* point takes the source without the compliance (ref_ideal = 1), as the startup bench does.
.param ref_ideal=1
Biref vdda iref I = {10u} * max({ref_ideal}, min(1, max(0, (v(vdda) - v(iref)) / 0.3)))
Rref vdda iref 100meg

* QUIET HEAD
Rhead inp hm 250
Lhead hm inn 5m

* CHANNEL
* Wired as in the startup bench, with Vladder between the two ends of LADN.
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

Xbias vdda 0 iref vref ipre icmp ladp ladn_bias ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
Vladder ladn ladn_bias 0
Xpre vdda 0 inp inn vref out ipre fast g30 g100 g300 preamp
Xcmp vdda 0 out vref ladp ladn icmp acq cmp comparator
Xls vddl 0 cmp ils dec level_shifter
Xrx rx dec vddl 0 sg13g2_inv_1
CWVREF vref 0 30f
CWOUT out 0 20f
CWCMP cmp 0 15f
CWDEC dec 0 10f
CWRX rx 0 10f
CWIPRE ipre 0 15f
CWICMP icmp 0 15f
CWACQ acq 0 15f
CWFAST fast 0 15f

* OPERATING POINT
* The startup bench's three sets of starting guesses, tried in turn. They are dropped
* (op_guesses = 0) before the start-up run, because ngspice starts a uic transient from them.
.param op_guesses=1
.if (op_guesses > 0)
* start-up circuit settled
.nodeset v(start)=0 v(acq)=0 v(fast)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd} v(xpre.fade)=0
.endif
.if (op_guesses == 1 || op_guesses == 2)
* null loop near its quiet point
.nodeset v(vref)={0.36*vdd} v(out)={0.36*vdd} v(xpre.plus)={0.36*vdd} v(xpre.minus)={0.36*vdd}
.nodeset v(xpre.hold)={vdd - 1.65}
.endif
.if (op_guesses == 1)
* comparator low, as ACQ leaves it
.nodeset v(cmp)=0 v(xcmp.x1)=0 v(xcmp.x2)={vdd} v(xcmp.selh)={vdd} v(xcmp.sell)=0
.endif

* the startup bench's truncation error, which some mismatch samples need when START falls
.option trtol=1
.tran 0.1u {t_end} 0 1u uic

.control
set num_threads=1
save v(vdda) v(vref) v(out) v(start) v(acq)
set wr_singlescale
set wr_vecnames

* SETTLED CHANNEL
* The operating point gives the settled OUT - VREF that the start-up is drawn against.
let guesses = 1
while guesses < 4
  op
  let op_offset = v(out) - v(vref)
  let op_vdda = v(vdda)
  let op_start = v(start)
  let op_acq = v(acq)
  if op_vdda > 1 & op_start < 0.1*op_vdda & op_acq < 0.1*op_vdda
    break
  end
  let guesses = guesses + 1
  if guesses < 4
    alterparam op_guesses = $&guesses
    reset
  end
end
wrdata powerup_op.txt op_offset op_vdda op_start op_acq
let settled_offset_mv = op_offset * 1000
echo "settled_offset_mv = $&settled_offset_mv"

* START-UP
alterparam ref_ideal=0
alterparam op_guesses=0
reset
run
let vdda = v(vdda)
let start = v(start)
let acq = v(acq)
let offset = v(out) - v(vref)
wrdata powerup.txt vdda start acq offset
.endc
.end
