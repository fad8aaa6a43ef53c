* Channel, head and supplies of the model bench's transistor record, shared by its operating-point
* deck (record_op.sp) and its record deck (record.sp).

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

* LEAKAGE FLOOR
* 100 TOhm from every node to ground, as in the gain bench: at ss, 3.6 V and -40 C the idle bump
* circuit's nodes are held by attoamps of leakage. KLU also needs the shunt's diagonal element for a
* guess on the nodes between the bias's series resistors, which it cannot add to its matrix. It
* moves OUT - VREF by about 10 uV.
.option rshunt=1e14
