.subckt bias VDDA VSS IREF VREF IPRE ICMP LADP LADN ILS START ACQ FAST G30 G100 G300 READYA IRS

* NMOS REFERENCE
* Stacked diodes, so IREF itself is the cascode gate line and no branch can rest at zero current.
XMNCB IREF IREF NG VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u       ; same unit as the cascodes
XMNREF NG NG VSS VSS sg13_hv_nmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u       ; moderate inversion, same unit as LADN
XCNG NG VSS cap_cmim w=26u l=26u                                                             ; 1 pF gate line decoupling
XCCAS IREF VSS cap_cmim w=18u l=18u                                                         ; 0.5 pF

* NMOS SINKS
XMNPRE1 NPRE NG VSS VSS sg13_hv_nmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMNPRE2 IPRE IREF NPRE VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNCMP1 NCMP NG VSS VSS sg13_hv_nmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMNCMP2 ICMP IREF NCMP VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNP1 NPF NG VSS VSS sg13_hv_nmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u     ; feeds the PMOS reference
XMNP2 PG IREF NPF VSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNPC1 NPC NG VSS VSS sg13_hv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 2.5 uA for PCAS
XMNPC2 PCAS IREF NPC VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* LADDER SINK
* One long device with no cascode, so it holds 10 uA down to 0.25 V at the ladder bottom.
XMNLAD LADN NG VSS VSS sg13_hv_nmos w=80u l=8u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* PMOS REFERENCE
XMPRC PG PCAS PR VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u     ; cascode
XMPREF PR PG VDDA VDDA sg13_hv_pmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u     ; W/L 20 keeps Vsg low at 3.0 V
XCPG VDDA PG cap_cmim w=26u l=26u                                                             ; 1 pF gate line decoupling

* PMOS SOURCES
XMPLAD1 PLAD PG VDDA VDDA sg13_hv_pmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMPLAD2 LADP PCAS PLAD VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPLS1 PLS PG VDDA VDDA sg13_hv_pmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
XMPLS2 ILS PCAS PLS VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPRS1 PRS PG VDDA VDDA sg13_hv_pmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u      ; READY shifter's limit
XMPRS2 IRS PCAS PRS VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* PMOS CASCODE GATE LINE
XMPCB PCAS PCAS VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; Vsg sets PR near VDDA - 0.3 V
XCPCAS VDDA PCAS cap_cmim w=18u l=18u                                                        ; 0.5 pF

* RAIL DETECTOR
* RAIL carries the current of a weak PMOS diode, an NMOS diode and RS from the rail, which passes
* the 2 uA sink once VDDA is above about 2.6 V (2.8 V at ss, 2.4 V at ff_hot). The weak diode keeps
* that current in the nA range while IREF is still short of headroom on a slow ramp, and the PCAS
* cascodes keep GOOD from rising before the bias runs.
XMPRD RAIL RAIL VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; weak, Vsg about 1.4 V at 2 uA
XRS1 RAIL RS1 VSS rppd w=0.5u l=210u                                                          ; 2 x 110 kOhm
XRS2 RS1 RSD VSS rppd w=0.5u l=210u
XMNRD RSD RSD VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPRM PGOOD RAIL VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRMC GOOD PCAS PGOOD VDDA sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNGD GOOD NG VSS VSS sg13_hv_nmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u     ; 2 uA threshold current
XCGOOD GOOD VSS cap_cmim w=15u l=15u                                                         ; starts GOOD low on a rising rail
XMPHY1 HYST RAIL VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; half of RAIL once released
XMPHY2 PHYST START HYST VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPHY3 GOOD PCAS PHYST VDDA sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNGI GOODB GOOD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPGI GOODB GOOD VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RELEASE DELAY
* 0.2 uA into 2 pF gives about 14 us, long enough for VREF to settle behind its filter.
XMPTD TIMER PG VDDA VDDA sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNTD TIMER GOODB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCTD TIMER VSS cap_cmim w=36.5u l=36.5u
XMNSI START TIMER VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSI START TIMER VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ACQUISITION TIMER
* TACQ is charged to the rail while START is high and then discharged by about 7.7 nA, so ACQ
* stays high for about 430 us after START falls. The comparator is held while ACQ is high.
XMNSB STARTB START VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPSB STARTB START VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPAP TACQ STARTB VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNAQ1 TACQ NG NAQ1 VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; three in series, 1/900 of XMNREF
XMNAQ2 NAQ1 NG NAQ2 VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNAQ3 NAQ2 NG VSS VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCAQ TACQ VSS cap_cmim w=36.5u l=36.5u                                                        ; 2 pF
XMNAI1 ACQB TACQ VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; long, TACQ passes slowly
XMPAI1 ACQB TACQ VDDA VDDA sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CHANGE HOLD
* Every change of step raises exactly one select. Its timer is held at the rail while the select
* is low and discharged by about 13 nA from NG once it rises, so its detector holds the comparator
* from the rising edge until the timer passes the detector's threshold. A select at DC leaves its
* timer at the rail (select low) or at ground (select high), and no operating point has the hold
* asserted.
XMPH30 TSTEP30 G30 VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH30A TSTEP30 NG NH30A VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; two in series, 1/600 of XMNREF
XMNH30B NH30A NG NH30B VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH30S NH30B G30 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH30 TSTEP30 VSS cap_cmim w=16u l=16u                                                         ; 0.4 pF
XMPH100 TSTEP100 G100 VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH100A TSTEP100 NG NH100A VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH100B NH100A NG NH100B VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH100S NH100B G100 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH100 TSTEP100 VSS cap_cmim w=16u l=16u
XMPH300 TSTEP300 G300 VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH300A TSTEP300 NG NH300A VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH300B NH300A NG NH300B VSS sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH300S NH300B G300 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH300 TSTEP300 VSS cap_cmim w=16u l=16u

* CHANGE DETECTORS
* HOLDxB is NAND(Gx, TSTEPx). The timer's inputs are long, because TSTEPx passes slowly.
XMPD30T HOLD30B TSTEP30 VDDA VDDA sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD30G HOLD30B G30 VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND30T HOLD30B TSTEP30 ND30 VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND30G ND30 G30 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD100T HOLD100B TSTEP100 VDDA VDDA sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD100G HOLD100B G100 VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND100T HOLD100B TSTEP100 ND100 VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND100G ND100 G100 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD300T HOLD300B TSTEP300 VDDA VDDA sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD300G HOLD300B G300 VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND300T HOLD300B TSTEP300 ND300 VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND300G ND300 G300 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMBINED HOLD
* ACQ = NAND(ACQB, HOLD30B, HOLD100B, HOLD300B), the acquisition timer or any change hold
XMNA1 ACQ ACQB NA1 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA2 NA1 HOLD30B NA2 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA3 NA2 HOLD100B NA3 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA4 NA3 HOLD300B VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPA1 ACQ ACQB VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA2 ACQ HOLD30B VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA3 ACQ HOLD100B VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA4 ACQ HOLD300B VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FAST MODE
* FAST is the acquisition timer once START has fallen, or the hold after a change to 300. TACQ
* can only be high while START is, and a select at DC clears its hold, so no operating point has
* FAST high. With the null loop's fast mode reachable from a DC solution, ngspice's gmin stepping
* failed on most mismatch samples of the whole channel.
* The null loop holds the integrator's own offset (about 0.8 mV sigma) at OUT at every step, so a
* change from 30 to 300 leaves OUT off by 301/31 - 1 times it, and the fast mode removes that
* within the hold. A change down leaves less than one offset and needs no fast mode.
XMNF1 FAST START VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNF2 FAST ACQB NF2 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF3 NF2 HOLD300B VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPF1 PFAST START VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPF2 FAST ACQB PFAST VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPF3 FAST HOLD300B PFAST VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* READY
XMNRY READYA ACQ VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRY READYA ACQ VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VREF DIVIDER
* 16 over 9 equal units sets 0.36 of the rail, and the 75 kOhm Thevenin with 35 pF puts the pole near 60 kHz.
XRT1 VDDA RT1 VSS rppd w=1u l=50u
XRT2 RT1 RT2 VSS rppd w=1u l=50u
XRT3 RT2 RT3 VSS rppd w=1u l=50u
XRT4 RT3 RT4 VSS rppd w=1u l=50u
XRT5 RT4 RT5 VSS rppd w=1u l=50u
XRT6 RT5 RT6 VSS rppd w=1u l=50u
XRT7 RT6 RT7 VSS rppd w=1u l=50u
XRT8 RT7 RT8 VSS rppd w=1u l=50u
XRT9 RT8 RT9 VSS rppd w=1u l=50u
XRT10 RT9 RT10 VSS rppd w=1u l=50u
XRT11 RT10 RT11 VSS rppd w=1u l=50u
XRT12 RT11 RT12 VSS rppd w=1u l=50u
XRT13 RT12 RT13 VSS rppd w=1u l=50u
XRT14 RT13 RT14 VSS rppd w=1u l=50u
XRT15 RT14 RT15 VSS rppd w=1u l=50u
XRT16 RT15 VREF VSS rppd w=1u l=50u
XRB1 VREF RB1 VSS rppd w=1u l=50u
XRB2 RB1 RB2 VSS rppd w=1u l=50u
XRB3 RB2 RB3 VSS rppd w=1u l=50u
XRB4 RB3 RB4 VSS rppd w=1u l=50u
XRB5 RB4 RB5 VSS rppd w=1u l=50u
XRB6 RB5 RB6 VSS rppd w=1u l=50u
XRB7 RB6 RB7 VSS rppd w=1u l=50u
XRB8 RB7 RB8 VSS rppd w=1u l=50u
XRB9 RB8 VSS VSS rppd w=1u l=50u
XCREF1 VREF VSS cap_cmim w=76u l=76u
XCREF2 VREF VSS cap_cmim w=76u l=76u
XCREF3 VREF VSS cap_cmim w=76u l=76u
XCREF4 VREF VSS cap_cmim w=76u l=76u

* WIRE ESTIMATES
CWNG IREF VSS 40f
CWPG PG VSS 40f
CWCAS IREF VSS 30f
CWPCAS PCAS VSS 30f
CWVREF VREF VSS 60f
CWLADP LADP VSS 30f
CWLADN LADN VSS 30f
CWSTART START VSS 20f
CWACQ ACQ VSS 20f
CWFAST FAST VSS 20f
CWREADYA READYA VSS 10f
CWIRS IRS VSS 20f
CWTSTEP30 TSTEP30 VSS 10f
CWTSTEP100 TSTEP100 VSS 10f
CWTSTEP300 TSTEP300 VSS 10f
CWHOLD30B HOLD30B VSS 10f
CWHOLD100B HOLD100B VSS 10f
CWHOLD300B HOLD300B VSS 10f

.ends bias
