whole channel powered up while a card passes the head
.param head_mv=20
.param t_end=30m
.include $ROOT/circuits/channel.spice
.include $ROOT/build/head/record_powerup_card_20k.sp

* SUPPLIES
* The analog rail ramps in 10 us from 20 us, while the card's leading zeros already pass the head.
* The DC value is the full rail, so the operating point in the control block is the settled channel.
Vsup vsup 0 DC {vdd} PWL(0 0 20u 0 30u {vdd})
Rsup vsup vdda 1
Vlog vddl 0 {vdd_logic}

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance, taken without it in the operating point as in
* the start-up bench.
.param ref_ideal=1
Biref vdda iref I = {10u} * max({ref_ideal}, min(1, max(0, (v(vdda) - v(iref)) / 0.3)))
Rref vdda iref 100meg

* HEAD
* The record's source is zero at time zero, so the operating point sees a quiet head.
Xrecord emf 0 head_record
Ehead inp hr emf 0 {head_mv * 1m}
Rhead hr hl 250
Lhead hl inn 5m

* CHANNEL
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}

Xchan vdda vddl 0 iref inp inn rx gain1 gain0 ready channel
Crx rx 0 2f

* OPERATING POINT
* Guesses as in the start-up bench, dropped before the uic run that would start from them.
.param op_guesses=1
.if (op_guesses == 1)
.nodeset v(xchan.vref)={0.36*vdd} v(xchan.out)={0.36*vdd} v(xchan.xpre.plus)={0.36*vdd} v(xchan.xpre.minus)={0.36*vdd}
.nodeset v(xchan.xpre.hold)={vdd - 1.65}
.nodeset v(xchan.cmp)=0 v(xchan.xcmp.x1)=0 v(xchan.xcmp.x2)={vdd} v(xchan.xcmp.selh)={vdd} v(xchan.xcmp.sell)=0
.endif

* The record's PWL points hold the step under 0.25 us while the card passes, and the quiet head
* after it runs at the 10 us maximum.
.option trtol=1
.tran 0.1u {t_end} 0 10u uic

.control
set num_threads=1
save v(vdda) v(vddl) v(xchan.out) v(xchan.vref) v(xchan.start) v(xchan.acq) v(rx)
set wr_singlescale
set wr_vecnames

op
let op_offset = v(xchan.out) - v(xchan.vref)
let op_vdda = v(vdda)
let op_start = v(xchan.start)
let op_acq = v(xchan.acq)
wrdata powerup_card_op.txt op_offset op_vdda op_start op_acq

alterparam ref_ideal=0
alterparam op_guesses=0
reset
run
let vdda = v(vdda)
let vddl = v(vddl)
let offset = v(xchan.out) - v(xchan.vref)
let acq = v(xchan.acq)
let rx = v(rx)
wrdata powerup_card.txt vdda offset acq rx vddl
.endc
.end
