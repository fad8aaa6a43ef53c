comparator transfer over a slow triangle, for the datasheet

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
IREF vdda iref 10u

* BLOCKS
* GAIN SELECT
* GAIN[1:0] from the logic, following its rail: code 0 selects 30, 1 selects 100, 2 and 3 select 300.
.param gain_code=0
Egain1 gain1 0 vddl 0 {floor(gain_code / 2) > 0 ? 1 : 0}
Egain0 gain0 0 vddl 0 {gain_code - 2 * floor(gain_code / 2)}
Xup vddl 0 vdda gain1 gain0 g30 g100 g300 level_up

XBIAS vdda 0 iref vref ipre icmp ladp ladn ils start acq fast g30 g100 g300 readya irs bias
Rirs irs 0 10k
XCMP vdda 0 in vref ladp ladn icmp acq out comparator
XLS vddl 0 out ils shifted level_shifter

* LOADS
* The preamplifier is left out, so its PMOS diode is repeated here as the load of IPRE.
XMPRE ipre ipre vdda vdda sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XRX rx shifted vddl 0 sg13g2_inv_1
CRX rx 0 2f   ; decoder input and wire

* INPUT
* The hysteresis bench's slow triangle, referred to VREF. The input starts below the window, where
* OUT low is the only solution, because gmin stepping in the bias drops the nodeset.
VTRI drive vref PWL(0 -80m 5u -80m 165u 80m 325u -80m)
RIN drive in 1k

.nodeset v(out)=0
* start-up circuit settled
.nodeset v(start)=0 v(acq)=0 v(xbias.good)={vdd} v(xbias.goodb)=0 v(xbias.timer)={vdd}
.nodeset v(xbias.startb)={vdd} v(xbias.tacq)=0 v(xbias.acqb)={vdd}

.control
set num_threads=1
save in vref out vdda

* TRIP POINTS
tran 1n 325u 0 100n
let vd = v(in) - v(vref)
let half = v(vdda)[0] / 2
let trip_up = 1e30
let trip_down = 1e30
meas tran trip_up find vd when v(out)=$&half rise=1 > /dev/null
meas tran trip_down find vd when v(out)=$&half fall=1 > /dev/null
if v(out)[0] > half | trip_up > 1e29 | trip_down > 1e29
  echo "error: OUT did not start low and trip both ways"
  quit 1
end
let trip_up_mv = trip_up * 1e3
let trip_down_mv = trip_down * 1e3
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"

* WAVEFORMS
let out_level = v(out)
let rail = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata comparator_transfer.txt vd out_level rail
.endc

.end
