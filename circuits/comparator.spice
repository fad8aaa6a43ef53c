.subckt comparator VDDA VSS IN VREF LADP LADN IBIAS HOLD OUT

* BIAS
XMPB IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; long L for mirror accuracy
XCB IBIAS VDDA cap_cmim w=26u l=26u   ; 1 pF, holds PMOS Vgs through supply steps

* INPUT STAGE
XMPT TAIL IBIAS VDDA VDDA sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; 10 uA tail
XMP1 D1 IN TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u   ; 80 um2 and weak inversion for offset
XMP2 X1 REFIN TAIL TAIL sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMN1 D1 D1 VSS VSS sg13_hv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.7u pd=10.7u   ; long and narrow, low gm for offset
XMN2 X1 D1 VSS VSS sg13_hv_nmos w=5u l=16u as=1.7p ad=1.7p ps=10.7u pd=10.7u

* GAIN STAGE
XMN3 X2 X1 VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 10 uA at balance, small for low Miller load on X1
XMP3 X2 IBIAS VDDA VDDA sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; 10 uA load

* OUTPUT INVERTER
XMP4 P4 IBIAS VDDA VDDA sg13_hv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; 10 uA pull-up limit
XMP5 OUT X2 P4 VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 OUT X2 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD
XMN9 X1 HOLD VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN10 OUT HOLD VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds OUT without bias current

* TAP SELECT
* The switches are driven through a Schmitt trigger, not from OUT directly. Between about
* 1.3 V and 2 V on OUT neither switch conducts, and a slowly moving OUT then pulls the floating
* REFIN through the gate overlaps against the input, which stalls OUT halfway.
XMS1 SP OUT VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 SELH OUT SP VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 VSS SELH SP VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS4 SN OUT VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 SELH OUT SN VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 VDDA SELH SN VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 SELL SELH VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 SELL SELH VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAP SWITCHES
XMN7 REFIN SELH HREF VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small to limit kickback
XMP7 REFIN SELL HREF VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN8 REFIN SELL LREF VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8 REFIN SELH LREF VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAP DECOUPLING
* Every decision moves the gate charge of XMP2 from one tap to the other. Without these caps the
* tap it lands on dips by about 25 mV for a few ns. With them the dip stays under 4 mV.
XCH HREF VREF cap_cmim w=25.38u l=25.38u m=2 ; 1.9 pF, two units
XCL LREF VREF cap_cmim w=25.38u l=25.38u m=2 ; 1.9 pF, two units

* LADDER
* 42 equal units of 3 kOhm, 20 for each 10R and one for each R/2
XRT1 LADP T1 VSS rppd w=2u l=23u
XRT2 T1 T2 VSS rppd w=2u l=23u
XRT3 T2 T3 VSS rppd w=2u l=23u
XRT4 T3 T4 VSS rppd w=2u l=23u
XRT5 T4 T5 VSS rppd w=2u l=23u
XRT6 T5 T6 VSS rppd w=2u l=23u
XRT7 T6 T7 VSS rppd w=2u l=23u
XRT8 T7 T8 VSS rppd w=2u l=23u
XRT9 T8 T9 VSS rppd w=2u l=23u
XRT10 T9 T10 VSS rppd w=2u l=23u
XRT11 T10 T11 VSS rppd w=2u l=23u
XRT12 T11 T12 VSS rppd w=2u l=23u
XRT13 T12 T13 VSS rppd w=2u l=23u
XRT14 T13 T14 VSS rppd w=2u l=23u
XRT15 T14 T15 VSS rppd w=2u l=23u
XRT16 T15 T16 VSS rppd w=2u l=23u
XRT17 T16 T17 VSS rppd w=2u l=23u
XRT18 T17 T18 VSS rppd w=2u l=23u
XRT19 T18 T19 VSS rppd w=2u l=23u
XRT20 T19 HREF VSS rppd w=2u l=23u
XRH HREF VREF VSS rppd w=2u l=23u
XRL VREF LREF VSS rppd w=2u l=23u
XRB20 LREF B19 VSS rppd w=2u l=23u
XRB19 B19 B18 VSS rppd w=2u l=23u
XRB18 B18 B17 VSS rppd w=2u l=23u
XRB17 B17 B16 VSS rppd w=2u l=23u
XRB16 B16 B15 VSS rppd w=2u l=23u
XRB15 B15 B14 VSS rppd w=2u l=23u
XRB14 B14 B13 VSS rppd w=2u l=23u
XRB13 B13 B12 VSS rppd w=2u l=23u
XRB12 B12 B11 VSS rppd w=2u l=23u
XRB11 B11 B10 VSS rppd w=2u l=23u
XRB10 B10 B9 VSS rppd w=2u l=23u
XRB9 B9 B8 VSS rppd w=2u l=23u
XRB8 B8 B7 VSS rppd w=2u l=23u
XRB7 B7 B6 VSS rppd w=2u l=23u
XRB6 B6 B5 VSS rppd w=2u l=23u
XRB5 B5 B4 VSS rppd w=2u l=23u
XRB4 B4 B3 VSS rppd w=2u l=23u
XRB3 B3 B2 VSS rppd w=2u l=23u
XRB2 B2 B1 VSS rppd w=2u l=23u
XRB1 B1 LADN VSS rppd w=2u l=23u

.ends
