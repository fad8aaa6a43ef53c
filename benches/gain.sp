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
* and source stepping. The first two attempts use 100 TOhm, which moves OUT - VREF by about 10 uV.
* Nodes that only subthreshold leakage holds (the inner nodes of the bias's NAND stacks, the bump
* circuit) leave the DC problem so poorly conditioned that Newton iteration missed it on one
* mismatch sample from every guess, even from the end state of a power-up transient, while 10 TOhm
* or 1 TOhm converged at once. So the third attempt uses 10 TOhm and the fourth 1 TOhm, which
* moves OUT - VREF by 0.03 mV at 30 and 0.5 mV at 300 (tt) through the hold node's shunt, and
* leaves the gain and bandwidth, read at 1 kHz and above, where they were. ngspice takes .option
* lines before .if, so the control block sets the shunt after each reset.
.option rshunt=1e14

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
  let attempt = 1
  let settled = 0
  while attempt < 5
    alterparam gain_code = $code
    alterparam op_attempt = $&attempt
    reset
    if attempt = 3
      option rshunt=1e13
    end
    if attempt = 4
      option rshunt=1e12
    end
    op
    if v(vdda) > 1 & v(start) < 0.5*v(vdda) & v(acq) < 0.5*v(vdda)
      let settled = 1
      break
    end
    let attempt = attempt + 1
  end
  if settled = 0
    echo "error: the operating point has not settled the bias"
    quit 1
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
