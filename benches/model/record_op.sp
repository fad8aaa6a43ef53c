operating point of the channel for the model bench's transistor record

* STARTING POINT
* The whole channel's operating point, found with ngspice's default solver. KLU, which the record
* takes for its speed, failed gmin and source stepping from these guesses at ss_cold and ff_hot, so
* the record starts from this deck's node voltages. The attempts follow the gain bench's: the
* quiet guesses, then guesses for the integrator's nodes, then a 10 TOhm floor.
.param op_attempt=1
.nodeset v(xchan.cmp)=0

* COMPARATOR STATE
* Inside its window the comparator holds either state, and the model's starts low, as the
* acquisition leaves it. At ss_hot the operating point found it high from every guess, so CMP is
* held at ground through 1e15 H, a short at DC. In the low state the comparator's own output
* stage holds CMP there, so the source carries only leakage and the point found is the low state
* without it, which the control block checks.
Vlow low_pin 0 dc 0
Llow low_pin xchan.cmp 1e15
.nodeset v(xchan.vref)={0.36*vdd} v(xchan.out)={0.36*vdd}
.nodeset v(xchan.xpre.plus)={0.36*vdd} v(xchan.xpre.minus)={0.36*vdd}
.nodeset v(xchan.xpre.hold)={vdd - 1.65} v(xchan.xpre.fade)=0
.nodeset v(xchan.start)=0 v(xchan.acq)=0 v(xchan.xbias.good)={vdd} v(xchan.xbias.goodb)=0
.nodeset v(xchan.xbias.timer)={vdd} v(xchan.xbias.startb)={vdd} v(xchan.xbias.tacq)=0
.nodeset v(xchan.xbias.acqb)={vdd}
.if (op_attempt == 2)
.nodeset v(xchan.xpre.null_mirror)={vdd - 0.55} v(xchan.xpre.null_tail)={0.36*vdd - 0.55}
.nodeset v(xchan.xpre.int_ref)=0.6
.endif

.control
set num_threads=1
* A failed attempt ends in ngspice's transient fallback, whose 10 us from zero always leaves START
* high, so it is cut to 10 ns.
optran 1 1 1 1n 10n 0
set settled = 0
foreach attempt 1 2 3
  alterparam op_attempt = $attempt
  reset
  if $attempt = 3
    option rshunt=1e13
  end
  op
  if v(vdda) > 1 & v(xchan.start) < 0.5*v(vdda) & v(xchan.acq) < 0.5*v(vdda) & v(xchan.cmp) < 0.5*v(vdda)
    set settled = 1
    break
  end
end
if $settled = 0
  echo "error: no operating point with the bias settled and the comparator low"
  quit 1
end
echo "op_attempt = $attempt"
let held_na = i(vlow)*1e9
echo "comparator_hold_na = $&held_na"
if abs(i(vlow)) > 1e-9
  echo "error: the comparator's low state needs more than 1 nA from the held CMP"
  quit 1
end
* every node voltage and branch current, one 'name = value' a line
print all > record_op.txt
.endc

.end
