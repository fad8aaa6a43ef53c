whole channel decoding a head record, waveforms for the datasheet
.param head_mv=20
.param t_end=1740u
.include $ROOT/circuits/channel.spice
.include $ROOT/build/head/record_20k.sp

* SUPPLIES
* The same power-up as the decode bench: the rails ramp in 10 us from 1 us and the record's first
* reversal comes 1 ms after the rail reaches 95%.
Vsup vsup 0 PWL(0 0 1u 0 11u {vdd})
Rsup vsup vdda 1
Vlog vlog 0 PWL(0 0 1u 0 11u {vdd_logic})
Rlog vlog vddl 1

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance and 100 MOhm of output resistance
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
* 500 kHz with 5 ns edges through 200 Ohm, from 50 us before the record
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
save v(inp) v(hr) v(xchan.out) v(xchan.vref) v(xchan.xcmp.refin) v(rx)
run

* WAVEFORMS
* REFIN is the comparator's switched reference, Href while RX is low and Lref while it is high.
let head_emf = v(inp) - v(hr)
let out_ref = v(xchan.out) - v(xchan.vref)
let threshold = v(xchan.xcmp.refin) - v(xchan.vref)
let rx_level = v(rx)
set wr_singlescale
set wr_vecnames
wrdata decoded_record.txt head_emf out_ref threshold rx_level
.endc
.end
