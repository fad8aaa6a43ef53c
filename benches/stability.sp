preamp loop stability with the head and the comparator attached

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 50meg
Cref iref 0 2p

* HEAD
Vemf emf inn dc 0 ac 0
Rhead emf head_mid 250
Lhead head_mid inp 5m

* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

* CHANNEL FRONT END
.param op_attempt=1
Xbias vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
* The null loop's mode is set by the bench: slow as in operation, then fast as at power-up. The
* fifth to eighth attempts take FAST from the bias, as the gain bench does, which is low at DC.
.if (op_attempt >= 5)
Xpre vdda 0 inp inn vref out ipre fast g30 g100 g300 preamp
.else
Xpre vdda 0 inp inn vref out ipre fast_pre g30 g100 g300 preamp
.endif
Vfast fast_pre 0 dc 0
Xcmp vdda 0 out vref ladp ladn icmp acq cmp_out comparator
Xls vddl 0 cmp_out ils ls_out level_shifter
* The comparator's latch low, as in the gain-change bench: with these and the 100 TOhm shunt the
* first attempt converged at ss, 3.6 V and -40 C and at ff, 3.6 V and -40 C at 100; the shunt
* alone failed at the second and the guesses alone at the first (scratch runs). The held loop
* (third attempt) and the fourth, sixth and seventh attempts leave the inner nodes out.
.nodeset v(cmp_out)=0
.if (op_attempt < 3 || op_attempt == 5 || op_attempt == 8)
.nodeset v(xcmp.x1)=0 v(xcmp.x2)={vdd} v(xcmp.selh)={vdd} v(xcmp.sell)=0
.endif

* STARTING POINT
* The null loop holds nA currents behind an 80 pF node, and Newton iteration from zero often
* fails on it. These guesses put the first iteration near the quiet operating point.
.nodeset v(vref)={0.36*vdd} v(out)={0.36*vdd} v(xpre.plus)={0.36*vdd} v(xpre.minus)={0.36*vdd}
.nodeset v(xpre.hold)={vdd - 1.65} v(xpre.fade)=0
* The start-up circuit settled: without these, gmin stepping failed at some crossings of supply
* and temperature and ngspice fell back to a transient that left START high.
.nodeset v(start)=0 v(acq)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd}

* LEAKAGE FLOOR AND HELD LOOP
* Every node has 100 TOhm to ground, as in the gain bench; two attempts take 20 TOhm, and the
* last holds the null loop open at DC, as the gain bench does: nodes that only subthreshold
* leakage holds (the idle bump circuit, the inner nodes of the bias's NAND stacks) leave the DC
* problem poorly conditioned at -40 C. An option line in the control block takes effect at once,
* and a reset brings back the deck's 100 TOhm. The held loop's source and its
* 1e15 H are in the circuit only for the third attempt and for the fast mode, and the inductor is
* open for every AC run.
* SPARSE takes a pivot under pivtol (1e-13 by default) as zero, and the shunt's 1e-14 S is under
* it. At ss, 3.6 V and -40 C the whole channel's operating points then failed gmin and source
* stepping; with pivtol at 1e-20 and the 100 TOhm shunt the first attempt converged in 2.2 s, and
* without the shunt it still failed, since leakage alone left smaller pivots (scratch runs).
.option pivtol=1e-20
.option rshunt=1e14
.if (op_attempt == 3)
Vpin pin xpre.rep dc 0
Lpin pin xpre.hold 1e15
.endif

* OUTPUT RESISTOR
* A copy of the preamplifier's output resistor (rppd, 1 by 1 um, third terminal on VSS), carrying
* 10 uA at OUT's level, gives the resistance that the series source spans at the run's corner.
* The bench read it from a second operating point with 10 uA in the series source before, but at
* ff, 3.0 and 3.6 V and -40 C that operating point and a DC sweep of the source failed gmin and
* source stepping, and the transient fallback then seeded the AC runs' operating points.
Ircopy 0 rcopy dc 10u
XRcopy rcopy rcopy_ref 0 rppd w=1u l=1u
Vrcopy rcopy_ref 0 dc {0.36*vdd}

* LOOP INJECTION
* A current source across the output resistor acts as a voltage source in series with it, so the
* loop is broken for AC only and keeps its operating point.
Iseries xpre.amp_out out dc 0 ac 0
Ishunt 0 out dc 0 ac 0

.control
save out vref xpre.amp_out vdda acq start rcopy rcopy_ref

* STEPS
* Every step is broken at the same point.
foreach code 0 1 2
  alterparam gain_code = $code
  set pm_name = "phase_margin_deg"
  set null_pm_name = "null_loop_phase_margin_deg"
  set null_name = "null_loop_crossover_hz"
  set fast_pm_name = "null_loop_fast_phase_margin_deg"
  set fast_name = "null_loop_fast_crossover_hz"
  if $code = 1
    set pm_name = "phase_margin_100_deg"
    set null_pm_name = "null_loop_phase_margin_100_deg"
    set null_name = "null_loop_crossover_100_hz"
  end
  if $code = 2
    set pm_name = "phase_margin_300_deg"
    set null_pm_name = "null_loop_phase_margin_300_deg"
    set null_name = "null_loop_crossover_300_hz"
  end

  * RESISTANCE OF THE BREAK
  * A failed operating point falls back to a short transient that leaves the bias starting, with
  * the comparator held and the null loop in its fast mode. That fallback's 10 us from zero
  * always leaves START high, so it is cut to 10 ns. Whether an attempt converges at -40 C turned
  * on small changes (the comparator's inner guesses, FAST from a source or from the bias, even the
  * output resistor's copy beside the circuit, scratch runs), so the attempts vary them: the fourth
  * leaves out the comparator's inner nodes, the fifth and sixth take FAST from the bias with and
  * without them, the seventh and eighth repeat those with 20 TOhm (the seventh converged at 300 at
  * ff, 3.6 V and -40 C where the others and the held loop failed), and the third is the held loop.
  * A second attempt with 10 TOhm was dropped: at ff, 3.6 V and -40 C its fallback transient ran
  * into NaN twice, and ngspice's error there failed the whole run.
  optran 1 1 1 1n 10n 0
  set settled = 0
  foreach attempt 1 4 5 6 7 8
    alterparam op_attempt = $attempt
    reset
    alter Vfast dc = 0
    alter Vemf acmag = 0
    if $attempt > 6
      option rshunt=5e13
    end
    op
    if v(vdda) > 1 & v(start) < 0.5*v(vdda) & v(acq) < 0.5*v(vdda)
      set settled = 1
      break
    end
  end
  if $settled = 0
    alterparam op_attempt = 3
    reset
    alter Vfast dc = 0
    alter Vemf acmag = 0
    set held_start = "start"
    set held_acq = "acq"
    source $ROOT/benches/held_loop.ctl
  end
  let rout = (v(rcopy) - v(rcopy_ref))/10u
  set rout_plot = "$curplot"
  if rout < 10
    echo "error: output resistor not found"
    quit 1
  end

  * MAIN LOOP, TIAN
  alter Iseries acmag = 1
  ac dec 50 100 1g
  let out_series = v(out)
  set series_plot = "$curplot"
  alter Iseries acmag = 0
  alter Ishunt acmag = 1
  ac dec 50 100 1g
  alter Ishunt acmag = 0
  let tv = ({$rout_plot}.rout - {$series_plot}.out_series)/{$series_plot}.out_series
  let iy = (v(out) - v(xpre.amp_out))/{$rout_plot}.rout
  let ti = iy/(1 - iy)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi

  * The head resonance can make the loop gain cross unity more than once, so every crossing is
  * checked and the smallest margin is kept.
  let points = length(loop_mag)
  let index = 0
  let crossings = 0
  let phase_margin_deg = 1000
  let worst_frequency = 0
  while index < points - 1
    let above = loop_mag[index] - 1
    let next = loop_mag[index + 1] - 1
    if above*next <= 0
      let shifted = 180 + loop_phase[index]
      let margin = shifted - 360*floor((shifted + 180)/360)
      let crossings = crossings + 1
      if margin < phase_margin_deg
        let phase_margin_deg = margin
        let worst_frequency = frequency[index]
      end
    end
    let index = index + 1
  end
  if crossings < 1
    echo "error: main loop has no unity crossing"
    quit 1
  end
  let worst_frequency = real(worst_frequency)
  echo "$pm_name = $&phase_margin_deg"
  echo "main loop at code $code: $&crossings unity crossings, least margin at $&worst_frequency Hz"

  * OFFSET NULL LOOP, FROM THE HEAD RESPONSE
  * The null loop L turns the flat gain G into G/(1 + L), so L = G/H - 1. G is taken at 1 kHz in the
  * slow mode, where L is below 1% and the main loop adds no phase, and serves both modes.
  alter Vemf acmag = 1
  ac dec 50 10m 1k
  let response = v(out) - v(vref)
  let flat = mag(response[length(response) - 1])
  set slow_plot = "$curplot"
  let null_loop = flat/response - 1
  let null_mag = mag(null_loop)
  let null_phase = cph(null_loop)*180/pi
  let null_crossing = -1
  meas ac null_crossing when null_mag=1 fall=1 > /dev/null
  if null_crossing < 0
    echo "error: null loop has no unity crossing"
    quit 1
  end
  meas ac null_phase_at find null_phase at=$&null_crossing > /dev/null
  let shifted = 180 + null_phase_at
  let null_loop_phase_margin_deg = shifted - 360*floor((shifted + 180)/360)
  let null_loop_crossover_hz = null_crossing
  echo "$null_pm_name = $&null_loop_phase_margin_deg"
  echo "$null_name = $&null_loop_crossover_hz"

  * FAST MODE
  * Measured at 30 alone. At 300 the preamplifier's own roll-off near 23 kHz lies within a decade
  * of the fast crossover and spoils L = G/H - 1, so the gain-change bench shows that mode instead.
  if $code > 0
    continue
  end
  op
  let fast_high = v(vdda)
  let hold_step = v(xpre.hold) - v(xpre.rep)
  set slow_hold = "$&hold_step"
  * The fast mode's own operating point had a false state at ff: with FAST forced high, Newton
  * iteration put the integrator's common source at -0.56 V and OUT 31 mV above VREF, from every
  * shunt and guess tried. So the fast mode is linearised with the hold node held at the slow
  * loop's own voltage through the held loop's source and 1e15 H, which are open for the AC run;
  * OUT then sits where the slow loop put it, and the bump and the integrator are biased there.
  alterparam op_attempt = 3
  reset
  alter Vemf acmag = 1
  alter Vfast dc = $&fast_high
  alter Vpin dc = $slow_hold
  op
  if v(vdda) < 1 | v(start) > 0.5*v(vdda) | v(acq) > 0.5*v(vdda)
    echo "error: the fast mode's operating point has not settled the bias"
    quit 1
  end
  if v(xpre.null_tail) < 0 | abs(v(out) - v(vref)) > 0.02
    echo "error: the fast mode's operating point is not the settled loop"
    quit 1
  end
  ac dec 50 10m 1meg
  let response = v(out) - v(vref)
  let fast_loop = {$slow_plot}.flat/response - 1
  let fast_mag = mag(fast_loop)
  let fast_phase = cph(fast_loop)*180/pi
  let fast_crossing = -1
  meas ac fast_crossing when fast_mag=1 fall=1 > /dev/null
  if fast_crossing < 0
    echo "error: fast null loop has no unity crossing"
    quit 1
  end
  let crossing_floor = 10*{$slow_plot}.null_crossing
  if fast_crossing < crossing_floor
    echo "error: the fast mode did not raise the null loop's crossover"
    quit 1
  end
  meas ac fast_phase_at find fast_phase at=$&fast_crossing > /dev/null
  let shifted = 180 + fast_phase_at
  let null_loop_fast_phase_margin_deg = shifted - 360*floor((shifted + 180)/360)
  let null_loop_fast_crossover_hz = fast_crossing
  echo "$fast_pm_name = $&null_loop_fast_phase_margin_deg"
  echo "$fast_name = $&null_loop_fast_crossover_hz"

end
.endc

.end
