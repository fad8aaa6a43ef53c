read channel stepping its gain from 30 to 300 and back on a quiet head
.param t_up=800u
.param t_down=1300u
.param t_end=1800u
.include $ROOT/circuits/channel.spice

* SUPPLIES
* Both rails ramp in 10 us from 1 us and reach 95% at 10.5 us. Their DC values are the full rails,
* so the operating points in the control block are the settled channel.
Vsup vdda 0 DC {vdd} PWL(0 0 1u 0 11u {vdd})
Vlog vddl 0 DC {vdd_logic} PWL(0 0 1u 0 11u {vdd_logic})

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance, taken without it in the operating points as in
* the start-up bench.
.param ref_ideal=1
Biref vdda iref I = {10u} * max({ref_ideal}, min(1, max(0, (v(vdda) - v(iref)) / 0.3)))
Rref vdda iref 100meg

* QUIET HEAD
Rhead inp hm 250
Lhead hm inn 5m

* GAIN SELECT
* GAIN[1:0] from a logic driver with 3 ns edges through 200 Ohm: code 0 through the power-up,
* 2 from t_up and 0 again from t_down. The DC value of GAIN1 gives the operating point its step.
.param op_code=0
Vgain1 gain1_drive 0 DC {op_code > 1 ? vdd_logic : 0}
+ PWL(0 0 {t_up} 0 {t_up + 3n} {vdd_logic} {t_down} {vdd_logic} {t_down + 3n} 0)
Rgain1 gain1_drive gain1 200
Cgain1 gain1 0 5f
Vgain0 gain0_drive 0 0
Rgain0 gain0_drive gain0 200
Cgain0 gain0 0 5f

* CHANNEL
Xchan vdda vddl 0 iref inp inn rx gain1 gain0 ready channel
Crx rx 0 2f
Cready ready 0 2f

* OPERATING POINT
* Guesses as in the start-up bench, dropped before the uic run that would start from them. Every
* node has 100 TOhm to ground, as in the gain bench, where the idle bump circuit's nodes stopped
* the operating point at ss, 3.6 V and -40 C. When the first attempt fails, the second takes the
* same guesses with 20 TOhm, as the gain bench does on a mismatch sample whose DC problem was too
* poorly conditioned at 100 TOhm (10 and 1 TOhm attempts were dropped, as a fallback transient
* after 10 TOhm ran into NaN three times in the other benches and ngspice's error there failed the
* whole run), and the fourth and fifth take two smaller sets of guesses at 100 TOhm, as the
* start-up bench does. The sixth leaves out the comparator's inner nodes, as the gain bench does:
* with the snubber of twelve units the 300 step at ss, 3.6 V and -40 C converged that way and
* failed from every other set (scratch runs). An option line in the control block takes effect at
* once, and a reset brings back the deck's 100 TOhm, so the uic run has it.
.param op_guesses=1
.if (op_guesses > 0)
.nodeset v(xchan.start)=0 v(xchan.acq)=0 v(xchan.fast)=0 v(xchan.xbias.good)={vdd}
.nodeset v(xchan.xbias.goodb)=0 v(xchan.xbias.timer)={vdd} v(xchan.xbias.startb)={vdd}
.nodeset v(xchan.xbias.tacq)=0 v(xchan.xbias.acqb)={vdd} v(xchan.xpre.fade)=0
.endif
.if (op_guesses > 0 && op_guesses != 5)
.nodeset v(xchan.vref)={0.36*vdd} v(xchan.out)={0.36*vdd} v(xchan.xpre.plus)={0.36*vdd}
.nodeset v(xchan.xpre.minus)={0.36*vdd} v(xchan.xpre.hold)={vdd - 1.65}
.endif
.if (op_guesses > 0 && op_guesses < 4)
.nodeset v(xchan.cmp)=0 v(xchan.xcmp.x1)=0 v(xchan.xcmp.x2)={vdd} v(xchan.xcmp.selh)={vdd}
.nodeset v(xchan.xcmp.sell)=0
.endif
.if (op_guesses == 6)
.nodeset v(xchan.cmp)=0
.endif
* HELD LOOP
* The last attempt holds the null loop open at DC, as the gain bench does, through a source and
* 1e15 H that are in the circuit only for it, and moves the source's voltage until it carries no
* current (benches/held_loop.ctl). With the sixth set of guesses it converged at 300 at ff, 3.6 V
* and -40 C in 7 s, where all six attempts without it and the held loop with the full guesses
* failed (scratch runs).
.param op_held=0
.if (op_held == 1)
Vpin pin xchan.xpre.rep dc 0
Lpin pin xchan.xpre.hold 1e15
.endif
.option rshunt=1e14
* SPARSE takes a pivot under pivtol (1e-13 by default) as zero, and the shunt's 1e-14 S is under
* it. At ss, 3.6 V and -40 C the operating points then failed gmin and source stepping after
* minutes; with pivtol at 1e-15 or 1e-20 the first set of guesses converged in 2.4 s (scratch
* runs).
.option pivtol=1e-20

* The head is quiet, so the step only has to follow the null loop and the op-amp's settling after
* each change, which the truncation error sets: 0.5, 2 and 5 us gave the same figures to 0.1 us.
.option trtol=1
.tran 0.1u {t_end} 0 5u uic

.control
set num_threads=1
save v(vdda) v(vddl) v(xchan.out) v(xchan.vref) v(ready) v(rx) v(gain1)
set wr_singlescale
set wr_vecnames
* A failed attempt ends in ngspice's transient fallback, whose 10 us from zero always leaves START
* high, so it is cut to 10 ns; the uic run below does not use it.
optran 1 1 1 1n 10n 0

* SETTLED CHANNEL AT EACH STEP
foreach code 2 0
  alterparam op_code = $code
  set settled = 0
  foreach guesses 1 2 4 5 6
    alterparam op_guesses = $guesses
    reset
    if $guesses = 2
      option rshunt=5e13
    end
    op
    let op_offset = v(xchan.out) - v(xchan.vref)
    let op_vdda = v(vdda)
    let op_start = v(xchan.start)
    let op_acq = v(xchan.acq)
    let op_fast = v(xchan.fast)
    if op_vdda > 1 & op_start < 0.1*op_vdda & op_acq < 0.1*op_vdda
      set settled = 1
      break
    end
  end
  if $settled = 0
    alterparam op_guesses = 6
    alterparam op_held = 1
    reset
    set held_start = "xchan.start"
    set held_acq = "xchan.acq"
    source $ROOT/benches/held_loop.ctl
    alterparam op_held = 0
    let op_offset = v(xchan.out) - v(xchan.vref)
    let op_vdda = v(vdda)
    let op_start = v(xchan.start)
    let op_acq = v(xchan.acq)
    let op_fast = v(xchan.fast)
  end
  if $code = 2
    wrdata gain_change_op_2.txt op_offset op_vdda op_start op_acq op_fast
  else
    wrdata gain_change_op_0.txt op_offset op_vdda op_start op_acq op_fast
  end
end

alterparam ref_ideal=0
alterparam op_guesses=0
alterparam op_code=0
reset
run
let vdda = v(vdda)
let vddl = v(vddl)
let offset = v(xchan.out) - v(xchan.vref)
let ready = v(ready)
let rx = v(rx)
let gain1 = v(gain1)
wrdata gain_change.txt vdda vddl offset ready rx gain1
.endc
.end
