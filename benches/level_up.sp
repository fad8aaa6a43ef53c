gain select shifted to the analog rail and decoded

* SUPPLIES
* Each rail has its own source, so that the block's static current is read from each.
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* GAIN SELECT
* Logic drivers with 2 ns edges behind 1 kOhm step through codes 0, 1, 2, 3, 0 and 2, 10 us each,
* so that every select both rises and falls, and 0 to 2 changes both bits at once.
.param tl={vdd_logic}
Vgain1 gain1_drive 0 PWL(0 0 20u 0 20.002u {tl} 40u {tl} 40.002u 0 50u 0 50.002u {tl})
Vgain0 gain0_drive 0 PWL(0 0 10u 0 10.002u {tl} 20u {tl} 20.002u 0 30u 0 30.002u {tl} 40u {tl} 40.002u 0)
Rgain1 gain1_drive gain1 1k
Rgain0 gain0_drive gain0 1k

* BLOCK
* Each select drives the gates of the preamplifier's switches and the bias's change detector,
* about 50 fF with the wiring.
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up
Cg30 g30 0 50f
Cg100 g100 0 50f
Cg300 g300 0 50f

.tran 2n 60u

.control
set num_threads=1
save g30 g100 g300 vdda i(Vdda) i(Vddl)
run

* CODES
* At the end of each 10 us step the selected line must sit at the analog rail and the other two
* at VSS, with no current from either rail. Each step prints its own line under the same names.
let rail = v(vdda)[0]
let index = 0
while index < 6
  let sample = (index + 1)*10u - 0.5u
  let s30 = -1
  let s100 = -1
  let s300 = -1
  let iddl = 1
  let idda = 1
  meas tran s30 find v(g30) at=$&sample > /dev/null
  meas tran s100 find v(g100) at=$&sample > /dev/null
  meas tran s300 find v(g300) at=$&sample > /dev/null
  meas tran idda find i(Vdda) at=$&sample > /dev/null
  meas tran iddl find i(Vddl) at=$&sample > /dev/null
  if s30 < 0 | s100 < 0 | s300 < 0
    echo "error: select measure failed"
    quit 1
  end
  let selected = s300
  let others = max(s30, s100)
  if index = 0 | index = 4
    let selected = s30
    let others = max(s100, s300)
  end
  if index = 1
    let selected = s100
    let others = max(s30, s300)
  end
  let high_pct = 100*selected/rail
  let low_mv = 1000*others
  let static_na = (abs(idda) + abs(iddl))*1e9
  echo "high_pct = $&high_pct"
  echo "low_mv = $&low_mv"
  echo "static_na = $&static_na"
  let index = index + 1
end

* SWITCHING DELAY
* From the logic edge at 20 us (code 1 to 2) until G300 passes half the rail
let delay_ns = -1
meas tran g300_rise when v(g300)=$&rail/2 rise=1 > /dev/null
let delay_ns = (g300_rise - 20u)*1e9
if delay_ns < 0
  echo "error: G300 did not rise"
  quit 1
end
echo "delay_ns = $&delay_ns"
.endc

.end
