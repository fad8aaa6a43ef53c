whole channel decoding a head record
.param head_mv=20
.param t_end=800u
.include $ROOT/circuits/channel.spice
.include $ROOT/build/head/record_20k.sp

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdda 1
Vlog vlog 0 {vdd_logic}
Rlog vlog vddl 1

* BENCH REFERENCE
Vrefsup vrefsup 0 {vdd}
Biref vrefsup iref I = {10u} * min(1, max(0, (v(vrefsup) - v(iref)) / 0.3))
Rref vrefsup iref 100meg

* HEAD
Xrecord emf 0 head_record
Ehead inp hr emf 0 {head_mv * 1m}
* A negative 20 mV pulse before reset is released leaves the comparator low whichever state the
* operating point found.
Vkick hr kick PWL(0 0 2u 0 3u -20m 6u -20m 7u 0)
Rhead kick hl 250
Lhead hl inn 5m

* CHANNEL
Xchan vdda vddl 0 iref inp inn rx channel
* Starting guesses for the null loop, whose nA currents behind 80 pF defeat Newton from zero
.nodeset v(xchan.vref)={0.36*vdd} v(xchan.out)={0.36*vdd} v(xchan.xpre.plus)={0.36*vdd} v(xchan.xpre.minus)={0.36*vdd}
.nodeset v(xchan.xpre.hold)={vdd - 1.65}

* CLOCK AND RESET
* 500 kHz with 5 ns edges through 200 Ohm, as from a clock buffer
Vclk clks 0 PULSE(0 {vdd_logic} 1u 5n 5n 995n 2u)
Rclk clks clka 200
Cclk clka 0 5f
Vrst rsts 0 PWL(0 0 10u 0 10.005u {vdd_logic})
Rrst rsts rsta 200
Crst rsta 0 5f
Crx rx 0 2f

* DECODER
abridge [clka rsta rx] [clk rst_n rxd] tologic
.model tologic adc_bridge in_low={0.3 * vdd_logic} in_high={0.7 * vdd_logic}
adecoder [clk rst_n rxd] [card data strobe] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/decode_cosim.vvp"]

.tran 0.1u {t_end} 0 0.2u

.control
set num_threads=1
save i(vsup) v(xchan.ladn)
run
meas tran idd_avg avg i(vsup) from=20u to=780u
meas tran ladn_min min v(xchan.ladn) from=20u to=780u
let idd_ua = -idd_avg * 1e6
let ladn_min_mv = ladn_min * 1000
print idd_ua ladn_min_mv
.endc
.end
