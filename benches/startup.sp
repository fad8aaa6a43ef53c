read channel start-up on a ramped analog rail
.param ramp_us=10
.param t_end={ramp_us*1u + 1301u}

* SUPPLIES
* The DC value is the full rail, so the operating point in the control block is the settled channel.
* The rail has no series resistance: with 1 Ohm, gmin stepping failed on some mismatch samples.
Vsup vdda 0 DC {vdd} PWL(0 0 1u 0 {1u + ramp_us*1u} {vdd})
Vlog vddl 0 {vdd_logic}

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance and 100 MOhm of output resistance. The compliance
* stops Newton at ss_cold, so the operating point takes the source without it (ref_ideal = 1),
* which gives the same current on a full rail.
.param ref_ideal=1
Biref vdda iref I = {10u} * max({ref_ideal}, min(1, max(0, (v(vdda) - v(iref)) / 0.3)))
Rref vdda iref 100meg

* QUIET HEAD
Rhead inp hm 250
Lhead hm inn 5m

* CHANNEL
* The blocks are wired here as in circuits/channel.spice rather than through an instance of it,
* because ngspice cannot measure the current into a node of a nested subcircuit, and Vladder
* between the two ends of LADN is the ladder current.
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

* LEAKAGE FLOOR
* Every node gets 100 TOhm to ground. With FAST low the preamplifier's bump circuit carries no
* current, and at ss, 3.6 V and -40 C its nodes are held by attoamps of leakage, so that no set of
* guesses below converged.
.option rshunt=1e14

* OPERATING POINT
* Newton iteration on the whole channel finds the settled state from one set of starting guesses
* and misses it from another, with no pattern over corners and samples. The operating point is
* tried with three sets in turn and the first that settles the bias is kept. ngspice also starts
* a uic transient from the .nodeset voltages, so the guesses are dropped (op_guesses = 0) before
* the start-up run.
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

* With the default truncation error some mismatch samples stopped with too small a time step
* when START fell.
.option trtol=1
.tran 0.1u {t_end} 0 1u uic

.control
set num_threads=1
save v(vdda) v(vddl) v(vref) v(out) v(start) v(acq) v(rx) i(vladder)
set wr_singlescale
set wr_vecnames

* SETTLED CHANNEL
* A set of guesses that misses makes ngspice fall back to a short transient, which leaves no rail
* or the bias still starting. The post script judges the point that is kept.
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
wrdata startup_op.txt op_offset op_vdda op_start op_acq

alterparam ref_ideal=0
alterparam op_guesses=0
reset
run
let vdda = v(vdda)
let vddl = v(vddl)
let iladder = i(vladder)
let vref = v(vref)
let offset = v(out) - v(vref)
let start = v(start)
let acq = v(acq)
let rx = v(rx)
wrdata startup.txt vdda iladder vref start acq offset rx vddl
.endc
.end
