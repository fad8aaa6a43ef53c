.subckt level_shifter VDDL VSS IN IBIAS OUT

* BIAS
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u      ; takes ILS
XCB IBIAS VSS cap_cmim w=10u l=10u                                                          ; 0.15 pF gate line decoupling

* INVERTER
* The pull-down is limited to the ILS copy. The pull-up is the bare hv PMOS, whose gate sees only
* VDDL of drive when IN is low, so it is sized for 1.08 V at -40 C.
XMPU OUT IN VDDL VDDL sg13_hv_pmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; pull-up at 1.08 V
XMNSW OUT IN NLIM VSS sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; switch
XMNLIM NLIM IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 10 uA limit

* WIRE ESTIMATES
CWOUT OUT VSS 5f
CWIN IN VSS 5f

.ends level_shifter
