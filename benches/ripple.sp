supply ripple on a quiet channel from both comparator states
.param ripple_mv=100
.param t_end=220u
.include $ROOT/circuits/channel.spice

* RIPPLE SOURCE
* 500 kHz square with 2 ns edges behind 2 Ohm and 2 nH per copy, the inductor damped by 20 Ohm.
* The source is 5% larger than ripple_mv so that the pin still sees it after the drop in the
* supply's impedance.
.param swing={ripple_mv}
.param source_v={1.05e-3 * swing}
Vsup vsup 0 PULSE({vdd - source_v / 2} {vdd + source_v / 2} 0.5u 2n 2n 998n 2u)
Rsuplow vsup lsuplow 2
Lsuplow lsuplow vdda_low 2n
Rdamplow lsuplow vdda_low 20
Rsuphigh vsup lsuphigh 2
Lsuphigh lsuphigh vdda_high 2n
Rdamphigh lsuphigh vdda_high 20
Vlog vlog 0 {vdd_logic}
Rlog vlog vddl 1

* BENCH REFERENCES
Vrefsup vrefsup 0 {vdd}
Birefl vrefsup irefl I = {10u} * min(1, max(0, (v(vrefsup) - v(irefl)) / 0.3))
Rrefl vrefsup irefl 100meg
Birefh vrefsup irefh I = {10u} * min(1, max(0, (v(vrefsup) - v(irefh)) / 0.3))
Rrefh vrefsup irefh 100meg

* QUIET HEADS
* One 20 mV head pulse early in the settling time sets each copy's comparator state, negative for
* the low copy and positive for the high one, as the last pulse of a card would leave it.
Vkickl inpl kl PWL(0 0 2u 0 3u -20m 6u -20m 7u 0)
Rheadl kl hl 250
Lheadl hl innl 5m
Vkickh inph kh PWL(0 0 2u 0 3u 20m 6u 20m 7u 0)
Rheadh kh hh 250
Lheadh hh innh 5m

* CHANNELS
Xlow vdda_low vddl 0 irefl inpl innl rx_low channel
Xhigh vdda_high vddl 0 irefh inph innh rx_high channel
Crxl rx_low 0 2f
Crxh rx_high 0 2f
* Starting guesses for the null loop, whose nA currents behind 80 pF defeat Newton from zero
.nodeset v(xlow.vref)={0.36*vdd} v(xlow.out)={0.36*vdd} v(xlow.xpre.plus)={0.36*vdd} v(xlow.xpre.minus)={0.36*vdd}
.nodeset v(xlow.xpre.hold)={vdd - 1.65}
.nodeset v(xhigh.vref)={0.36*vdd} v(xhigh.out)={0.36*vdd} v(xhigh.xpre.plus)={0.36*vdd} v(xhigh.xpre.minus)={0.36*vdd}
.nodeset v(xhigh.xpre.hold)={vdd - 1.65}

.tran 0.05u {t_end} 0 0.1u

.control
set num_threads=1
save v(vdda_low) v(vdda_high) v(rx_low) v(rx_high) v(vddl)
run
meas tran pp_low pp v(vdda_low) from=20u to=220u
meas tran pp_high pp v(vdda_high) from=20u to=220u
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
