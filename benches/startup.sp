bias start-up on a ramped analog rail
.param ramp_us=10
.param t_end={ramp_us*1u + 201u}

* SUPPLIES
Vsup vsup 0 PWL(0 0 1u 0 {1u + ramp_us*1u} {vdd})
Rsup vsup vdda 1
Csup vdda 0 100p
Vlog vddl 0 {vdd_logic}

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance and 100 MOhm of output resistance.
Biref vdda iref I = {10u} * min(1, max(0, (v(vdda) - v(iref)) / 0.3))
Rref vdda iref 100meg

* BIAS AND ITS LOADS
Xbias vdda 0 iref vref ipre icmp ladp ladn_bias ils start bias
Vladder ladn ladn_bias 0
Xpre vdda 0 inp inn vref out ipre preamp
Xcmp vdda 0 out vref ladp ladn icmp start cmp comparator
Xls vddl 0 cmp ils dec level_shifter
Rhead inp hm 250
Lhead hm inn 5m

.tran 0.1u {t_end} 0 0.5u uic

.control
set num_threads=1
save v(vdda) v(vref) v(start) i(vladder)
run
let vdda = v(vdda)
let vref = v(vref)
let start = v(start)
let iladder = i(vladder)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdda iladder vref start
.endc
.end
