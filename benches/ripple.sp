supply ripple on a quiet channel from both comparator states
.param ripple_mv=100
.param t_end=770u
.include $ROOT/circuits/channel.spice

* RIPPLE SOURCE
* The rails ramp in 10 us and both copies start from their own power-up, which Newton iteration
* does not reliably find as an operating point. The square, 500 kHz with 2 ns edges, starts at
* 550 us, after the acquisition and the head pulses that set the comparators. It sits behind
* 2 Ohm and 2 nH per copy, the inductor damped by 20 Ohm, and the source is 5% larger than
* ripple_mv so that the pin still sees it after the drop in the supply's impedance.
.param swing={ripple_mv}
.param source_v={1.05e-3 * swing}
Vramp vramp 0 PWL(0 0 1u 0 11u {vdd} 550u {vdd} 550.002u {vdd - source_v / 2})
Vripple vsup vramp PULSE(0 {source_v} 550u 2n 2n 998n 2u)
Rsuplow vsup lsuplow 2
Lsuplow lsuplow vdda_low 2n
Rdamplow lsuplow vdda_low 20
Rsuphigh vsup lsuphigh 2
Lsuphigh lsuphigh vdda_high 2n
Rdamphigh lsuphigh vdda_high 20
Vlog vlog 0 PWL(0 0 1u 0 11u {vdd_logic})
Rlog vlog vddl 1

* BENCH REFERENCES
Vrefsup vrefsup 0 PWL(0 0 1u 0 11u {vdd})
Birefl vrefsup irefl I = {10u} * min(1, max(0, (v(vrefsup) - v(irefl)) / 0.3))
Rrefl vrefsup irefl 100meg
Birefh vrefsup irefh I = {10u} * min(1, max(0, (v(vrefsup) - v(irefh)) / 0.3))
Rrefh vrefsup irefh 100meg

* QUIET HEADS
* One 20 mV head pulse after the release sets each copy's comparator state, negative for the low
* copy and positive for the high one, as the last pulse of a card would leave it.
Vkickl inpl kl PWL(0 0 520u 0 521u -20m 524u -20m 525u 0)
Rheadl kl hl 250
Lheadl hl innl 5m
Vkickh inph kh PWL(0 0 520u 0 521u 20m 524u 20m 525u 0)
Rheadh kh hh 250
Lheadh hh innh 5m

* CHANNELS
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}

Xlow vdda_low vddl 0 irefl inpl innl rx_low gain1 gain0 ready_low channel
Xhigh vdda_high vddl 0 irefh inph innh rx_high gain1 gain0 ready_high channel
Crxl rx_low 0 2f
Crxh rx_high 0 2f

.tran 0.05u {t_end} 0 0.1u uic

.control
set num_threads=1
save v(vdda_low) v(vdda_high) v(rx_low) v(rx_high) v(vddl)
run
meas tran pp_low pp v(vdda_low) from=570u to=770u
meas tran pp_high pp v(vdda_high) from=570u to=770u
let ripple_mv = 1000 * min(pp_low, pp_high)
print ripple_mv
let vdda_low = v(vdda_low)
let rx_low = v(rx_low)
let vdda_high = v(vdda_high)
let rx_high = v(rx_high)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt vdda_low rx_low vdda_high rx_high vddl
.endc
.end
