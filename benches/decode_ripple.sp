whole channel decoding a head record under supply ripple
.param head_mv=20
.param ripple_mv=100
.param t_end=1740u
.include $ROOT/circuits/channel.spice
.include $ROOT/build/head/record_11101_20k.sp

* SUPPLIES
* The rails ramp in 10 us and the channel starts from its own power-up, as in the decode bench.
* The ripple bench's square, 500 kHz with 2 ns edges behind 2 Ohm and 2 nH damped by 20 Ohm and
* 5% larger than ripple_mv at the source, rides on the analog rail from 980 us, 30 us before
* the record, because its edges set the time step.
.param source_v={1.05e-3 * ripple_mv}
Vramp vramp 0 PWL(0 0 1u 0 11u {vdd} 980u {vdd} 980.002u {vdd - source_v / 2})
Vripple vsup vramp PULSE(0 {source_v} 980u 2n 2n 998n 2u)
Rsup vsup lsup 2
Lsup lsup vdda 2n
Rdamp lsup vdda 20
Vlog vlog 0 PWL(0 0 1u 0 11u {vdd_logic})
Rlog vlog vddl 1

* BENCH REFERENCE
Vrefsup vrefsup 0 PWL(0 0 1u 0 11u {vdd})
Biref vrefsup iref I = {10u} * min(1, max(0, (v(vrefsup) - v(iref)) / 0.3))
Rref vrefsup iref 100meg

* HEAD
Xrecord emf 0 head_record
Ehead inp hr emf 0 {head_mv * 1m}
Rhead hr hl 250
Lhead hl inn 5m

* CHANNEL
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}

Xchan vdda vddl 0 iref inp inn rx gain1 gain0 ready channel

* CLOCK AND RESET
* 500 kHz with 5 ns edges through 200 Ohm, as from a clock buffer. The clock starts 50 us before
* the record, because its edges set the time step and the power-up would take most of the run.
Vclk clks 0 PULSE(0 {vdd_logic} 960u 5n 5n 995n 2u)
Rclk clks clka 200
Cclk clka 0 5f
Vrst rsts 0 PWL(0 0 980u 0 980.005u {vdd_logic})
Rrst rsts rsta 200
Crst rsta 0 5f
Crx rx 0 2f

* DECODER
abridge [clka rsta rx] [clk rst_n rxd] tologic
.model tologic adc_bridge in_low={0.3 * vdd_logic} in_high={0.7 * vdd_logic}
adecoder [clk rst_n rxd] [card data strobe] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/decode_cosim.vvp"]

.tran 0.1u {t_end} 0 0.2u uic

.control
set num_threads=1
save i(vramp) v(xchan.ladn) v(vdda)
run
meas tran idd_avg avg i(vramp) from=1000u to=1730u
meas tran ladn_min min v(xchan.ladn) from=1000u to=1730u
meas tran pp_vdda pp v(vdda) from=1000u to=1730u
let idd_ua = -idd_avg * 1e6
let ripple_applied_mv = pp_vdda * 1000
let ladn_min_mv = ladn_min * 1000
print idd_ua ladn_min_mv ripple_applied_mv
.endc
.end
