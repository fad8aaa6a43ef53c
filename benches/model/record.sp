channel record for the model's edge times, from the settled operating point

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* BENCH REFERENCE
* 10 uA from the rail with 0.3 V of compliance and 100 MOhm of output resistance, as in the decode
* benches. An ideal source on IREF with 2 pF stopped some runs with too small a time step at IREF.
Biref vdda iref I = {10u} * min(1, max(0, (v(vdda) - v(iref)) / 0.3))
Rref vdda iref 100meg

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
Crx rx 0 2f   ; decoder input

* STARTING POINT
.nodeset v(xchan.cmp)=0
.nodeset v(xchan.vref)={0.36*vdd} v(xchan.out)={0.36*vdd}
.nodeset v(xchan.xpre.plus)={0.36*vdd} v(xchan.xpre.minus)={0.36*vdd}
.nodeset v(xchan.xpre.hold)={vdd - 1.65} v(xchan.xpre.fade)=0
.nodeset v(xchan.start)=0 v(xchan.acq)=0 v(xchan.xbias.good)={vdd} v(xchan.xbias.goodb)=0
.nodeset v(xchan.xbias.timer)={vdd} v(xchan.xbias.startb)={vdd} v(xchan.xbias.tacq)=0
.nodeset v(xchan.xbias.acqb)={vdd}

* From the operating point, SPARSE took 0.14 s a time step to factor this circuit at ss_cold and
* KLU a twentieth of that, with the same time points. The decks that start with uic gain nothing
* from KLU, and some operating points fail with it, so only this deck takes it.
.option klu
.tran 0.1u {t_end} 0 0.2u

.control
set num_threads=1
save xchan.cmp xchan.out xchan.vref xchan.start xchan.acq vdda
run
if v(xchan.start)[0] > 0.5*v(vdda)[0] | v(xchan.acq)[0] > 0.5*v(vdda)[0]
  echo "error: the operating point has not settled the bias"
  quit 1
end
let cmp = v(xchan.cmp)
let out_vref = v(xchan.out) - v(xchan.vref)
let half = v(vdda) / 2
set wr_singlescale
set wr_vecnames
wrdata record_tran.txt cmp out_vref half
.endc

.end
