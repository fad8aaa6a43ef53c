preamp response from the head EMF, for the channel model

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* REFERENCE CURRENT
Iref vdda iref 10u
Rref vdda iref 50meg
Cref iref 0 2p

* HEAD
* Vsense gives the head current, from which the preamp's input resistance is taken.
Vemf emf inn dc 0 ac 1
Rhead emf head_mid 250
Lhead head_mid head_out 5m
Vsense head_out inp 0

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
.nodeset v(cmp_out)=0

* STARTING POINT
* The operating point's attempts are the gain bench's: with the snubber of twelve units this
* deck's single operating point failed at ff_hot (signoff sim of the model bench). 100 TOhm from
* every node and SPARSE's pivot tolerance under its 1e-14 S, then guesses for the integrator's
* nodes, then 20 TOhm, then the null loop held open at DC through 1e15 H, open for the AC run.
.param op_attempt=1
.nodeset v(vref)={0.36*vdd} v(out)={0.36*vdd} v(xpre.plus)={0.36*vdd} v(xpre.minus)={0.36*vdd}
.nodeset v(xpre.hold)={vdd - 1.65} v(xpre.fade)=0
.nodeset v(start)=0 v(acq)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd}
.if (op_attempt == 2)
.nodeset v(xpre.null_mirror)={vdd - 0.55} v(xpre.null_tail)={0.36*vdd - 0.55} v(xpre.int_ref)=0.6
.endif
.option rshunt=1e14
.option pivtol=1e-20
.if (op_attempt == 4)
Vpin pin xpre.rep dc 0
Lpin pin xpre.hold 1e15
.endif

.control
set num_threads=1
save out vref acq start vdda inp inn vsense#branch

* A failed attempt ends in ngspice's transient fallback, cut to 10 ns as in the gain bench.
optran 1 1 1 1n 10n 0
set settled = 0
foreach attempt 1 2 3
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
  alterparam op_attempt = 4
  reset
  set held_start = "start"
  set held_acq = "acq"
  source $ROOT/benches/held_loop.ctl
end
let offset_mv = (v(out) - v(vref))*1000
echo "offset_mv = $&offset_mv"

ac dec 20 1 10meg
let out_re = real(v(out) - v(vref))
let out_im = imag(v(out) - v(vref))
let in_re = real(v(inp) - v(inn))
let in_im = imag(v(inp) - v(inn))
let head_re = real(i(vsense))
let head_im = imag(i(vsense))
set wr_singlescale
set wr_vecnames
wrdata preamp_ac.txt out_re out_im in_re in_im head_re head_im
.endc

.end
