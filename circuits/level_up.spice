.subckt level_up VDDL VSS VDDA IN1 IN0 G30 G100 G300

* INPUT INVERTERS
* The hv PMOS sees only VDDL of gate drive, as in the level shifter, so it is sized for 1.08 V at -40 C.
XMPI1 IN1B IN1 VDDL VDDL sg13_hv_pmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNI1 IN1B IN1 VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI0 IN0B IN0 VDDL VDDL sg13_hv_pmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNI0 IN0B IN0 VSS VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CROSS-COUPLED SHIFTERS
* The pull-downs get only VDDL of gate drive against pull-ups driven by the whole analog rail,
* so they are wide and the pull-ups long and narrow.
XMND1 A1B IN1 VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=2.2p ad=1.9p ps=14.4u pd=10.76u ; wins at 1.08 V, -40 C
XMNU1 A1 IN1B VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=2.2p ad=1.9p ps=14.4u pd=10.76u
XMPD1 A1B A1 VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak latch
XMPU1 A1 A1B VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND0 A0B IN0 VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=2.2p ad=1.9p ps=14.4u pd=10.76u
XMNU0 A0 IN0B VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 as=2.2p ad=1.9p ps=14.4u pd=10.76u
XMPD0 A0B A0 VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPU0 A0 A0B VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEP DECODE
* G300 for codes 2 and 3, G100 for 1, G30 for 0; one select is high at a time.
XMP300 G300 A1B VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN300 G300 A1B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP100A P100 A1 VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP100B G100 A0B P100 VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN100A G100 A1 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN100B G100 A0B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP30A P30 A1 VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP30B G30 A0 P30 VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN30A G30 A1 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN30B G30 A0 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
CWG30 G30 VSS 10f
CWG100 G100 VSS 10f
CWG300 G300 VSS 10f

.ends level_up
