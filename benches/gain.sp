preamp gain and bandwidth from the head EMF

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 50meg
Cref iref 0 2p

* HEAD
Vemf emf inn dc 0 ac 1
Rhead emf head_mid 250
Lhead head_mid inp 5m

* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

* CHANNEL FRONT END
Xbias vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
Xpre vdda 0 inp inn vref out ipre fast g30 g100 g300 preamp
Xcmp vdda 0 out vref ladp ladn icmp acq cmp_out comparator
Xls vddl 0 cmp_out ils ls_out level_shifter

* STARTING POINT
* The null loop holds nA currents behind an 80 pF node, and Newton iteration from zero often
* fails on it. These guesses put the first iteration near the quiet operating point, and the
* start-up circuit settled: without those, gmin stepping failed at some crossings of supply and
* temperature and ngspice fell back to a transient that left START high.
.param op_attempt=1
.nodeset v(cmp_out)=0
.nodeset v(start)=0 v(acq)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd} v(xpre.fade)=0
.nodeset v(vref)={0.36*vdd} v(out)={0.36*vdd} v(xpre.plus)={0.36*vdd} v(xpre.minus)={0.36*vdd}
.nodeset v(xpre.hold)={vdd - 1.65}
.if (op_attempt == 2)
.nodeset v(xpre.null_mirror)={vdd - 0.55} v(xpre.null_tail)={0.36*vdd - 0.55} v(xpre.int_ref)=0.6
.endif

* LEAKAGE FLOOR
* Every node gets a shunt to ground. With FAST low the preamplifier's bump circuit carries no
* current, and at ss, 3.6 V and -40 C its nodes are held by attoamps of leakage, which stopped gmin
* and source stepping. The first attempt uses 100 TOhm, which moves OUT - VREF by about 10 uV.
* Nodes that only subthreshold leakage holds (the idle bump circuit, the inner nodes of the bias's
* NAND stacks) leave the DC problem so poorly conditioned that Newton iteration missed it on one
* mismatch sample from every guess, even from the end state of a power-up transient, while 10 TOhm
* converged at once. The second attempt adds guesses for the integrator's nodes, which a mismatch
* sample needed at 100, and the third uses 20 TOhm (1 TOhm moved OUT - VREF by 0.5 mV at 300
* at tt, through the hold node's shunt). It used 10 TOhm until its fallback transient ran into NaN
* at ff, 3.0 V and -40 C, where ngspice's error failed the whole run, as it had twice in the
* stability bench (make crossings). An option line in the control block takes effect at once, and
* a reset brings back the deck's 100 TOhm.
.option rshunt=1e14
* SPARSE takes a pivot under pivtol (1e-13 by default) as zero, and the shunt's 1e-14 S is under
* it. At ss, 3.6 V and -40 C the operating points then failed gmin and source stepping after
* minutes; with pivtol at 1e-15 or 1e-20 the first set of guesses converged in 2.4 s (scratch
* runs).
.option pivtol=1e-20

* HELD LOOP
* At ff, 3.6 V and -40 C both shunts failed, while the same deck converged with the null loop
* opened at DC. So the last attempt holds the hold capacitor's node at a set voltage from its
* replica through 1e15 H, which is a short at DC and open for the AC run (6e16 Ohm at 10 Hz), and
* benches/held_loop.ctl moves that voltage until the source carries no current: the operating
* point found is then the one without the source.
.if (op_attempt == 4)
Vpin pin xpre.rep dc 0
Lpin pin xpre.hold 1e15
.endif

.control
save out vref acq start vdda
* A failed attempt ends in ngspice's transient fallback, whose 10 us from zero always leaves START
* high, so it is cut to 10 ns.
optran 1 1 1 1n 10n 0

* STEPS
* Each step gets its own operating point with the null loop settled. The gain is read at 1 kHz,
* where the null loop's corner and the low-pass of the 300 step are both two decades away, and
* at 10 kHz for 30, as before.
foreach code 0 1 2
  set settled = 0
  foreach attempt 1 2 3
    alterparam gain_code = $code
    alterparam op_attempt = $attempt
    reset
    if $attempt = 3
      option rshunt=5e13
    end
    op
    if v(vdda) > 1 & v(start) < 0.5*v(vdda) & v(acq) < 0.5*v(vdda)
      set settled = 1
      break
    end
  end
  if $settled = 0
    alterparam gain_code = $code
    alterparam op_attempt = 4
    reset
    set held_start = "start"
    set held_acq = "acq"
    source $ROOT/benches/held_loop.ctl
  end
  let offset = (v(out) - v(vref))*1000
  set offset_value = "$&offset"
  ac dec 50 100 100meg
  let response = mag(v(out) - v(vref))
  let gain_mid = -1
  let f3db = -1
  if $code = 0
    meas ac gain_mid find response at=10k > /dev/null
  else
    meas ac gain_mid find response at=1k > /dev/null
  end
  let limit = gain_mid/sqrt(2)
  meas ac f3db when response=limit fall=1 > /dev/null
  if gain_mid < 0
    echo "error: gain measure failed"
    quit 1
  end
  if f3db < 0
    echo "error: f3db measure failed"
    quit 1
  end
  let f3db_k = f3db/1000
  if $code = 0
    echo "offset_mv = $offset_value"
    echo "gain = $&gain_mid"
    echo "f3db_khz = $&f3db_k"
  end
  if $code = 1
    echo "offset_100_mv = $offset_value"
    echo "gain_100 = $&gain_mid"
    echo "f3db_100_khz = $&f3db_k"
  end
  if $code = 2
    echo "offset_300_mv = $offset_value"
    echo "gain_300 = $&gain_mid"
    echo "f3db_300_khz = $&f3db_k"
  end
end
.endc

.end
