.subckt preamp VDDA VSS INP INN VREF OUT IBIAS FAST G30 G100 G300

* BIAS
XMbias IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u ; diode for the 10 uA from IPRE
XMtail tail IBIAS VDDA VDDA sg13_hv_pmos w=48u l=2u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u ; 20 uA, twice the diode
XMload amp_out IBIAS VDDA VDDA sg13_hv_pmos w=96u l=2u ng=16 as=20p ad=18.2p ps=115u pd=102u ; 40 uA second stage, no wider to keep its drain junction small
XMsmall small IBIAS VDDA VDDA sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 0.6 uA for the null loop
XMsmall_diode small small VSS VSS sg13_hv_nmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u ; 12 units of 2/4
XCbias IBIAS VDDA cap_cmim w=25.4u l=25.4u m=2 ; 2 pF decap to VDDA, two units
XCsmall small VSS cap_cmim w=26u l=26u ; 1 pF decap to VSS

* INPUT STAGE
XM1 mirror minus tail tail sg13_hv_pmos w=120u l=1.5u ng=6 as=28.8p ad=22.8p ps=148.9u pd=128.3u ; area for offset and flicker noise, weak inversion
XM2 stage1 plus tail tail sg13_hv_pmos w=120u l=1.5u ng=6 as=28.8p ad=22.8p ps=148.9u pd=128.3u ; matched to XM1
XM3 mirror mirror VSS VSS sg13_hv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; long for matching
XM4 stage1 mirror VSS VSS sg13_hv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matched to XM3

* SECOND STAGE
XM6 amp_out stage1 VSS VSS sg13_hv_nmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u ; four times XM3 for zero systematic offset
XRzero stage1 miller VSS rppd w=1u l=14.3u ; moves the right-half-plane zero
XCmiller miller amp_out cap_cmim w=23.6u l=23.6u m=2 ; 1.7 pF, two units, bottom plate on the driven node
XCoutput amp_out VSS cap_cmim w=25.4u l=25.4u m=2 ; 2 pF, two units, absorbs the VDDA edges coupled through XMload
XRout amp_out OUT VSS rppd w=1u l=1u ; break point of the stability testbench

* HEAD SNUBBER
* Above about 1 MHz the head inductance opens the R1 path and the feedback factor rises towards
* one, which gives a second unity crossing near 5 MHz with little margin. The damped capacitor
* across the pins shorts the head there and keeps the noise gain near 31. Twelve units (45 kOhm)
* damp it: with six the phase margin at 30 was 57.4 to 58.9 deg at ff, -40 C and at ss with bcs
* passives, -40 C, and twelve gave 68.7 to 71.0 deg there, with the bandwidth at 30 at 325 kHz at
* ss_hot (make crossings, then copies of those runs with the units lengthened).
XCsnubber INP snubber cap_cmim w=29.45u l=29.45u m=6 ; 8 pF, six units
XRsnubber1 snubber snubber_1 VSS rppd w=1u l=14.3u
XRsnubber2 snubber_1 snubber_2 VSS rppd w=1u l=14.3u
XRsnubber3 snubber_2 snubber_3 VSS rppd w=1u l=14.3u
XRsnubber4 snubber_3 snubber_4 VSS rppd w=1u l=14.3u
XRsnubber5 snubber_4 snubber_5 VSS rppd w=1u l=14.3u
XRsnubber6 snubber_5 snubber_6 VSS rppd w=1u l=14.3u
XRsnubber7 snubber_6 snubber_7 VSS rppd w=1u l=14.3u
XRsnubber8 snubber_7 snubber_8 VSS rppd w=1u l=14.3u
XRsnubber9 snubber_8 snubber_9 VSS rppd w=1u l=14.3u
XRsnubber10 snubber_9 snubber_10 VSS rppd w=1u l=14.3u
XRsnubber11 snubber_10 snubber_11 VSS rppd w=1u l=14.3u
XRsnubber12 snubber_11 INN VSS rppd w=1u l=14.3u

* GAIN RESISTORS
* Each side is one string of 94 units' worth from the head pin to VREF or OUT, and the op-amp input
* selects a tap of it. Its switch carries no signal current, so its resistance stays out of the
* gain. With the head's 250 Ohm, a tap R1 from the pin gives 2*(R - R1)/(2*R1 + 250): the first
* 7.53 kOhm is cut at 1.05 and 3.38 kOhm for 300 and 100, and two units further on for 30.
XRin_plus300 INP p300 VSS rppd w=1u l=3.8u ; 1.05 kOhm
XRin_plus100 p300 p100 VSS rppd w=1u l=8.74u ; 2.33 kOhm
XRin_plus30 p100 in_plus_2 VSS rppd w=1u l=15.79u ; 4.15 kOhm, the rest of two units
XRin_plus3 in_plus_2 p30 VSS rppd w=1u l=14.3u
XRin_minus300 INN m300 VSS rppd w=1u l=3.8u
XRin_minus100 m300 m100 VSS rppd w=1u l=8.74u
XRin_minus30 m100 in_minus_2 VSS rppd w=1u l=15.79u
XRin_minus3 in_minus_2 m30 VSS rppd w=1u l=14.3u
XRfb_plus1 p30 fb_plus_1 VSS rppd w=1u l=14.3u
XRfb_plus2 fb_plus_1 fb_plus_2 VSS rppd w=1u l=14.3u
XRfb_plus3 fb_plus_2 fb_plus_3 VSS rppd w=1u l=14.3u
XRfb_plus4 fb_plus_3 fb_plus_4 VSS rppd w=1u l=14.3u
XRfb_plus5 fb_plus_4 fb_plus_5 VSS rppd w=1u l=14.3u
XRfb_plus6 fb_plus_5 fb_plus_6 VSS rppd w=1u l=14.3u
XRfb_plus7 fb_plus_6 fb_plus_7 VSS rppd w=1u l=14.3u
XRfb_plus8 fb_plus_7 fb_plus_8 VSS rppd w=1u l=14.3u
XRfb_plus9 fb_plus_8 fb_plus_9 VSS rppd w=1u l=14.3u
XRfb_plus10 fb_plus_9 fb_plus_10 VSS rppd w=1u l=14.3u
XRfb_plus11 fb_plus_10 fb_plus_11 VSS rppd w=1u l=14.3u
XRfb_plus12 fb_plus_11 fb_plus_12 VSS rppd w=1u l=14.3u
XRfb_plus13 fb_plus_12 fb_plus_13 VSS rppd w=1u l=14.3u
XRfb_plus14 fb_plus_13 fb_plus_14 VSS rppd w=1u l=14.3u
XRfb_plus15 fb_plus_14 fb_plus_15 VSS rppd w=1u l=14.3u
XRfb_plus16 fb_plus_15 fb_plus_16 VSS rppd w=1u l=14.3u
XRfb_plus17 fb_plus_16 fb_plus_17 VSS rppd w=1u l=14.3u
XRfb_plus18 fb_plus_17 fb_plus_18 VSS rppd w=1u l=14.3u
XRfb_plus19 fb_plus_18 fb_plus_19 VSS rppd w=1u l=14.3u
XRfb_plus20 fb_plus_19 fb_plus_20 VSS rppd w=1u l=14.3u
XRfb_plus21 fb_plus_20 fb_plus_21 VSS rppd w=1u l=14.3u
XRfb_plus22 fb_plus_21 fb_plus_22 VSS rppd w=1u l=14.3u
XRfb_plus23 fb_plus_22 fb_plus_23 VSS rppd w=1u l=14.3u
XRfb_plus24 fb_plus_23 fb_plus_24 VSS rppd w=1u l=14.3u
XRfb_plus25 fb_plus_24 fb_plus_25 VSS rppd w=1u l=14.3u
XRfb_plus26 fb_plus_25 fb_plus_26 VSS rppd w=1u l=14.3u
XRfb_plus27 fb_plus_26 fb_plus_27 VSS rppd w=1u l=14.3u
XRfb_plus28 fb_plus_27 fb_plus_28 VSS rppd w=1u l=14.3u
XRfb_plus29 fb_plus_28 fb_plus_29 VSS rppd w=1u l=14.3u
XRfb_plus30 fb_plus_29 fb_plus_30 VSS rppd w=1u l=14.3u
XRfb_plus31 fb_plus_30 fb_plus_31 VSS rppd w=1u l=14.3u
XRfb_plus32 fb_plus_31 fb_plus_32 VSS rppd w=1u l=14.3u
XRfb_plus33 fb_plus_32 fb_plus_33 VSS rppd w=1u l=14.3u
XRfb_plus34 fb_plus_33 fb_plus_34 VSS rppd w=1u l=14.3u
XRfb_plus35 fb_plus_34 fb_plus_35 VSS rppd w=1u l=14.3u
XRfb_plus36 fb_plus_35 fb_plus_36 VSS rppd w=1u l=14.3u
XRfb_plus37 fb_plus_36 fb_plus_37 VSS rppd w=1u l=14.3u
XRfb_plus38 fb_plus_37 fb_plus_38 VSS rppd w=1u l=14.3u
XRfb_plus39 fb_plus_38 fb_plus_39 VSS rppd w=1u l=14.3u
XRfb_plus40 fb_plus_39 fb_plus_40 VSS rppd w=1u l=14.3u
XRfb_plus41 fb_plus_40 fb_plus_41 VSS rppd w=1u l=14.3u
XRfb_plus42 fb_plus_41 fb_plus_42 VSS rppd w=1u l=14.3u
XRfb_plus43 fb_plus_42 fb_plus_43 VSS rppd w=1u l=14.3u
XRfb_plus44 fb_plus_43 fb_plus_44 VSS rppd w=1u l=14.3u
XRfb_plus45 fb_plus_44 fb_plus_45 VSS rppd w=1u l=14.3u
XRfb_plus46 fb_plus_45 fb_plus_46 VSS rppd w=1u l=14.3u
XRfb_plus47 fb_plus_46 fb_plus_47 VSS rppd w=1u l=14.3u
XRfb_plus48 fb_plus_47 fb_plus_48 VSS rppd w=1u l=14.3u
XRfb_plus49 fb_plus_48 fb_plus_49 VSS rppd w=1u l=14.3u
XRfb_plus50 fb_plus_49 fb_plus_50 VSS rppd w=1u l=14.3u
XRfb_plus51 fb_plus_50 fb_plus_51 VSS rppd w=1u l=14.3u
XRfb_plus52 fb_plus_51 fb_plus_52 VSS rppd w=1u l=14.3u
XRfb_plus53 fb_plus_52 fb_plus_53 VSS rppd w=1u l=14.3u
XRfb_plus54 fb_plus_53 fb_plus_54 VSS rppd w=1u l=14.3u
XRfb_plus55 fb_plus_54 fb_plus_55 VSS rppd w=1u l=14.3u
XRfb_plus56 fb_plus_55 fb_plus_56 VSS rppd w=1u l=14.3u
XRfb_plus57 fb_plus_56 fb_plus_57 VSS rppd w=1u l=14.3u
XRfb_plus58 fb_plus_57 fb_plus_58 VSS rppd w=1u l=14.3u
XRfb_plus59 fb_plus_58 fb_plus_59 VSS rppd w=1u l=14.3u
XRfb_plus60 fb_plus_59 fb_plus_60 VSS rppd w=1u l=14.3u
XRfb_plus61 fb_plus_60 fb_plus_61 VSS rppd w=1u l=14.3u
XRfb_plus62 fb_plus_61 fb_plus_62 VSS rppd w=1u l=14.3u
XRfb_plus63 fb_plus_62 fb_plus_63 VSS rppd w=1u l=14.3u
XRfb_plus64 fb_plus_63 fb_plus_64 VSS rppd w=1u l=14.3u
XRfb_plus65 fb_plus_64 fb_plus_65 VSS rppd w=1u l=14.3u
XRfb_plus66 fb_plus_65 fb_plus_66 VSS rppd w=1u l=14.3u
XRfb_plus67 fb_plus_66 fb_plus_67 VSS rppd w=1u l=14.3u
XRfb_plus68 fb_plus_67 fb_plus_68 VSS rppd w=1u l=14.3u
XRfb_plus69 fb_plus_68 fb_plus_69 VSS rppd w=1u l=14.3u
XRfb_plus70 fb_plus_69 fb_plus_70 VSS rppd w=1u l=14.3u
XRfb_plus71 fb_plus_70 fb_plus_71 VSS rppd w=1u l=14.3u
XRfb_plus72 fb_plus_71 fb_plus_72 VSS rppd w=1u l=14.3u
XRfb_plus73 fb_plus_72 fb_plus_73 VSS rppd w=1u l=14.3u
XRfb_plus74 fb_plus_73 fb_plus_74 VSS rppd w=1u l=14.3u
XRfb_plus75 fb_plus_74 fb_plus_75 VSS rppd w=1u l=14.3u
XRfb_plus76 fb_plus_75 fb_plus_76 VSS rppd w=1u l=14.3u
XRfb_plus77 fb_plus_76 fb_plus_77 VSS rppd w=1u l=14.3u
XRfb_plus78 fb_plus_77 fb_plus_78 VSS rppd w=1u l=14.3u
XRfb_plus79 fb_plus_78 fb_plus_79 VSS rppd w=1u l=14.3u
XRfb_plus80 fb_plus_79 fb_plus_80 VSS rppd w=1u l=14.3u
XRfb_plus81 fb_plus_80 fb_plus_81 VSS rppd w=1u l=14.3u
XRfb_plus82 fb_plus_81 fb_plus_82 VSS rppd w=1u l=14.3u
XRfb_plus83 fb_plus_82 fb_plus_83 VSS rppd w=1u l=14.3u
XRfb_plus84 fb_plus_83 fb_plus_84 VSS rppd w=1u l=14.3u
XRfb_plus85 fb_plus_84 fb_plus_85 VSS rppd w=1u l=14.3u
XRfb_plus86 fb_plus_85 fb_plus_86 VSS rppd w=1u l=14.3u
XRfb_plus87 fb_plus_86 fb_plus_87 VSS rppd w=1u l=14.3u
XRfb_plus88 fb_plus_87 fb_plus_88 VSS rppd w=1u l=14.3u
XRfb_plus89 fb_plus_88 fb_plus_89 VSS rppd w=1u l=14.3u
XRfb_plus90 fb_plus_89 fb_plus_90 VSS rppd w=1u l=14.3u
XRfb_plus91 fb_plus_90 VREF VSS rppd w=1u l=14.3u
XRfb_minus1 m30 fb_minus_1 VSS rppd w=1u l=14.3u
XRfb_minus2 fb_minus_1 fb_minus_2 VSS rppd w=1u l=14.3u
XRfb_minus3 fb_minus_2 fb_minus_3 VSS rppd w=1u l=14.3u
XRfb_minus4 fb_minus_3 fb_minus_4 VSS rppd w=1u l=14.3u
XRfb_minus5 fb_minus_4 fb_minus_5 VSS rppd w=1u l=14.3u
XRfb_minus6 fb_minus_5 fb_minus_6 VSS rppd w=1u l=14.3u
XRfb_minus7 fb_minus_6 fb_minus_7 VSS rppd w=1u l=14.3u
XRfb_minus8 fb_minus_7 fb_minus_8 VSS rppd w=1u l=14.3u
XRfb_minus9 fb_minus_8 fb_minus_9 VSS rppd w=1u l=14.3u
XRfb_minus10 fb_minus_9 fb_minus_10 VSS rppd w=1u l=14.3u
XRfb_minus11 fb_minus_10 fb_minus_11 VSS rppd w=1u l=14.3u
XRfb_minus12 fb_minus_11 fb_minus_12 VSS rppd w=1u l=14.3u
XRfb_minus13 fb_minus_12 fb_minus_13 VSS rppd w=1u l=14.3u
XRfb_minus14 fb_minus_13 fb_minus_14 VSS rppd w=1u l=14.3u
XRfb_minus15 fb_minus_14 fb_minus_15 VSS rppd w=1u l=14.3u
XRfb_minus16 fb_minus_15 fb_minus_16 VSS rppd w=1u l=14.3u
XRfb_minus17 fb_minus_16 fb_minus_17 VSS rppd w=1u l=14.3u
XRfb_minus18 fb_minus_17 fb_minus_18 VSS rppd w=1u l=14.3u
XRfb_minus19 fb_minus_18 fb_minus_19 VSS rppd w=1u l=14.3u
XRfb_minus20 fb_minus_19 fb_minus_20 VSS rppd w=1u l=14.3u
XRfb_minus21 fb_minus_20 fb_minus_21 VSS rppd w=1u l=14.3u
XRfb_minus22 fb_minus_21 fb_minus_22 VSS rppd w=1u l=14.3u
XRfb_minus23 fb_minus_22 fb_minus_23 VSS rppd w=1u l=14.3u
XRfb_minus24 fb_minus_23 fb_minus_24 VSS rppd w=1u l=14.3u
XRfb_minus25 fb_minus_24 fb_minus_25 VSS rppd w=1u l=14.3u
XRfb_minus26 fb_minus_25 fb_minus_26 VSS rppd w=1u l=14.3u
XRfb_minus27 fb_minus_26 fb_minus_27 VSS rppd w=1u l=14.3u
XRfb_minus28 fb_minus_27 fb_minus_28 VSS rppd w=1u l=14.3u
XRfb_minus29 fb_minus_28 fb_minus_29 VSS rppd w=1u l=14.3u
XRfb_minus30 fb_minus_29 fb_minus_30 VSS rppd w=1u l=14.3u
XRfb_minus31 fb_minus_30 fb_minus_31 VSS rppd w=1u l=14.3u
XRfb_minus32 fb_minus_31 fb_minus_32 VSS rppd w=1u l=14.3u
XRfb_minus33 fb_minus_32 fb_minus_33 VSS rppd w=1u l=14.3u
XRfb_minus34 fb_minus_33 fb_minus_34 VSS rppd w=1u l=14.3u
XRfb_minus35 fb_minus_34 fb_minus_35 VSS rppd w=1u l=14.3u
XRfb_minus36 fb_minus_35 fb_minus_36 VSS rppd w=1u l=14.3u
XRfb_minus37 fb_minus_36 fb_minus_37 VSS rppd w=1u l=14.3u
XRfb_minus38 fb_minus_37 fb_minus_38 VSS rppd w=1u l=14.3u
XRfb_minus39 fb_minus_38 fb_minus_39 VSS rppd w=1u l=14.3u
XRfb_minus40 fb_minus_39 fb_minus_40 VSS rppd w=1u l=14.3u
XRfb_minus41 fb_minus_40 fb_minus_41 VSS rppd w=1u l=14.3u
XRfb_minus42 fb_minus_41 fb_minus_42 VSS rppd w=1u l=14.3u
XRfb_minus43 fb_minus_42 fb_minus_43 VSS rppd w=1u l=14.3u
XRfb_minus44 fb_minus_43 fb_minus_44 VSS rppd w=1u l=14.3u
XRfb_minus45 fb_minus_44 fb_minus_45 VSS rppd w=1u l=14.3u
XRfb_minus46 fb_minus_45 fb_minus_46 VSS rppd w=1u l=14.3u
XRfb_minus47 fb_minus_46 fb_minus_47 VSS rppd w=1u l=14.3u
XRfb_minus48 fb_minus_47 fb_minus_48 VSS rppd w=1u l=14.3u
XRfb_minus49 fb_minus_48 fb_minus_49 VSS rppd w=1u l=14.3u
XRfb_minus50 fb_minus_49 fb_minus_50 VSS rppd w=1u l=14.3u
XRfb_minus51 fb_minus_50 fb_minus_51 VSS rppd w=1u l=14.3u
XRfb_minus52 fb_minus_51 fb_minus_52 VSS rppd w=1u l=14.3u
XRfb_minus53 fb_minus_52 fb_minus_53 VSS rppd w=1u l=14.3u
XRfb_minus54 fb_minus_53 fb_minus_54 VSS rppd w=1u l=14.3u
XRfb_minus55 fb_minus_54 fb_minus_55 VSS rppd w=1u l=14.3u
XRfb_minus56 fb_minus_55 fb_minus_56 VSS rppd w=1u l=14.3u
XRfb_minus57 fb_minus_56 fb_minus_57 VSS rppd w=1u l=14.3u
XRfb_minus58 fb_minus_57 fb_minus_58 VSS rppd w=1u l=14.3u
XRfb_minus59 fb_minus_58 fb_minus_59 VSS rppd w=1u l=14.3u
XRfb_minus60 fb_minus_59 fb_minus_60 VSS rppd w=1u l=14.3u
XRfb_minus61 fb_minus_60 fb_minus_61 VSS rppd w=1u l=14.3u
XRfb_minus62 fb_minus_61 fb_minus_62 VSS rppd w=1u l=14.3u
XRfb_minus63 fb_minus_62 fb_minus_63 VSS rppd w=1u l=14.3u
XRfb_minus64 fb_minus_63 fb_minus_64 VSS rppd w=1u l=14.3u
XRfb_minus65 fb_minus_64 fb_minus_65 VSS rppd w=1u l=14.3u
XRfb_minus66 fb_minus_65 fb_minus_66 VSS rppd w=1u l=14.3u
XRfb_minus67 fb_minus_66 fb_minus_67 VSS rppd w=1u l=14.3u
XRfb_minus68 fb_minus_67 fb_minus_68 VSS rppd w=1u l=14.3u
XRfb_minus69 fb_minus_68 fb_minus_69 VSS rppd w=1u l=14.3u
XRfb_minus70 fb_minus_69 fb_minus_70 VSS rppd w=1u l=14.3u
XRfb_minus71 fb_minus_70 fb_minus_71 VSS rppd w=1u l=14.3u
XRfb_minus72 fb_minus_71 fb_minus_72 VSS rppd w=1u l=14.3u
XRfb_minus73 fb_minus_72 fb_minus_73 VSS rppd w=1u l=14.3u
XRfb_minus74 fb_minus_73 fb_minus_74 VSS rppd w=1u l=14.3u
XRfb_minus75 fb_minus_74 fb_minus_75 VSS rppd w=1u l=14.3u
XRfb_minus76 fb_minus_75 fb_minus_76 VSS rppd w=1u l=14.3u
XRfb_minus77 fb_minus_76 fb_minus_77 VSS rppd w=1u l=14.3u
XRfb_minus78 fb_minus_77 fb_minus_78 VSS rppd w=1u l=14.3u
XRfb_minus79 fb_minus_78 fb_minus_79 VSS rppd w=1u l=14.3u
XRfb_minus80 fb_minus_79 fb_minus_80 VSS rppd w=1u l=14.3u
XRfb_minus81 fb_minus_80 fb_minus_81 VSS rppd w=1u l=14.3u
XRfb_minus82 fb_minus_81 fb_minus_82 VSS rppd w=1u l=14.3u
XRfb_minus83 fb_minus_82 fb_minus_83 VSS rppd w=1u l=14.3u
XRfb_minus84 fb_minus_83 fb_minus_84 VSS rppd w=1u l=14.3u
XRfb_minus85 fb_minus_84 fb_minus_85 VSS rppd w=1u l=14.3u
XRfb_minus86 fb_minus_85 fb_minus_86 VSS rppd w=1u l=14.3u
XRfb_minus87 fb_minus_86 fb_minus_87 VSS rppd w=1u l=14.3u
XRfb_minus88 fb_minus_87 fb_minus_88 VSS rppd w=1u l=14.3u
XRfb_minus89 fb_minus_88 fb_minus_89 VSS rppd w=1u l=14.3u
XRfb_minus90 fb_minus_89 fb_minus_90 VSS rppd w=1u l=14.3u
XRfb_minus91 fb_minus_90 OUT VSS rppd w=1u l=14.3u

* TAP SWITCHES
* Wide enough that their channel noise stays small beside the pair's at 300
XMsw_plus30 plus G30 p30 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsw_plus100 plus G100 p100 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsw_plus300 plus G300 p300 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsw_minus30 minus G30 m30 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsw_minus100 minus G100 m100 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsw_minus300 minus G300 m300 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OFFSET NULL INTEGRATOR
XMnull1 null_mirror OUT null_tail VSS sg13_hv_nmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; large for 1 mV sigma
XMnull2 hold VREF null_tail VSS sg13_hv_nmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u ; matched to XMnull1
XMnull3 null_mirror null_mirror VDDA VDDA sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; large for 1 mV sigma
XMnull4 hold null_mirror VDDA VDDA sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u ; matched to XMnull3
* Ten long units in series take about 1/1000 of the current in the int_ref diode. The correction
* acts as the op-amp's own offset, so the loop gain grows with the noise gain (31, 101, 301), and
* the tail falls with it: 0.6 nA at 30, 0.18 nA at 100 and 62 pA at 300 keep the corner near 10 Hz.
XMnull_tail1 null_tail int_ref null_tail_1 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail2 null_tail_1 int_ref null_tail_2 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail3 null_tail_2 int_ref null_tail_3 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail4 null_tail_3 int_ref null_tail_4 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail5 null_tail_4 int_ref null_tail_5 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail6 null_tail_5 int_ref null_tail_6 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail7 null_tail_6 int_ref null_tail_7 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail8 null_tail_7 int_ref null_tail_8 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail9 null_tail_8 int_ref null_tail_9 VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnull_tail10 null_tail_9 int_ref VSS VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL REFERENCE
* A fixed 0.6 uA shared by diodes switched in with the step: 6, 22.5 and 70.5 of W/L in parallel.
* The parts run in moderate inversion, so they are larger than the noise gains' ratios, and were
* set so that the corner stays under 20 Hz at ff_hot.
XMint int_ref IBIAS VDDA VDDA sg13_hv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of XMsmall
XMint_a int_ref int_ref VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=2.72p ad=2.04p ps=17.4u pd=11.4u ; the whole 0.6 uA at 30
* The switches sit on the drain side, so a diode left out still holds its drain at VSS and no
* node floats; floating sources stopped the operating point at ff_hot.
XMint_b int_b int_ref VSS VSS sg13_hv_nmos w=33u l=2u ng=6 as=6.6p ad=5.61p ps=42.4u pd=35.4u ; in at 100 and 300
XMint_b100 int_ref G100 int_b VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMint_b300 int_ref G300 int_b VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMint_c int_c int_ref VSS VSS sg13_hv_nmos w=96u l=2u ng=16 as=17.8p ad=16.3p ps=115.5u pd=108.4u ; in at 300
XMint_c300 int_ref G300 int_c VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCint int_ref VSS cap_cmim w=26u l=26u ; 1 pF decap to VSS
* The hold capacitor sits on a replica of the correction stack, not on VDDA. It starts with no
* charge at power-up, so hold starts on the replica's gate voltage and the loop only has the
* op-amp's own offset left to remove. The replica follows VDDA, so the trim gate still does.
XChold hold rep cap_cmim w=28.55u l=28.55u m=64 ; 80 pF, 64 units
* When the fast current stops, the integrator mirror's diode rises by about 0.25 V and passes its
* gate charge into the hold node, which leaves OUT about 5 mV low at 300. FAST's fall through this
* capacitor takes back about the same charge.
XCcomp hold FAST cap_cmim w=5.1u l=5.1u ; 40 fF

* HOLD REFERENCE
* Ten times the trim's current at its current density, so rep is 50 kOhm. At the replica's own
* 500 kOhm the hold capacitor saw a resistor in series, and the fast loop's gain levelled off near
* one above 4 kHz instead of falling.
XMrep1 rep rep rep_mid VDDA sg13_hv_pmos w=10u l=10u ng=10 as=3.4p ad=3.4p ps=24.8u pd=24.8u ; XMtrim1 widened 6.7 times
XMrep2 rep_mid rep VDDA VDDA sg13_hv_pmos w=10u l=10u ng=10 as=3.4p ad=3.4p ps=24.8u pd=24.8u
XMrep_sink rep small VSS VSS sg13_hv_nmos w=240u l=4u ng=120 as=52.3p ad=52.1p ps=469u pd=468u ; 6 uA, the trim's current density
XCrep rep VDDA cap_cmim w=26u l=26u ; 1 pF, carries the rail's edges past the replica

* FAST ACQUISITION
* While FAST is high a bump circuit adds up to about 200 nA to the integrator's tail, which raises
* the null loop's corner to a few kHz. The bump falls to half at about 150 mV from VREF and to a
* tenth at 250 mV, so a card passing at power-up is integrated only near its zero crossings,
* where the pulses' areas cancel, and not on its peaks.
XMbump1 bump_left OUT bump_tail VSS sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong inversion sets the bump's width
XMbump2 bump_right VREF bump_tail VSS sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbump_tail bump_tail fade VSS VSS sg13_hv_nmos w=16u l=4u ng=8 as=3.44p ad=3.04p ps=23.4u pd=19.04u ; 8 units of 2/4, 0.42 uA
* The tail's gate takes the diode voltage through a switch while FAST is high and then fades out
* over about 30 us on its own capacitor. Cut at once, the tail current moved the integrator's
* common source by 150 mV in a few us and kicked OUT by 10 mV through the pair's gates. A switch
* in series with the tail instead left floating nodes that stopped the operating point at ss_cold.
XMfade_pass fade FAST small VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfade_down fade small VSS VSS sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/96 of the diode, 6.5 nA
XCfade fade VSS cap_cmim w=18u l=18u ; 0.5 pF
XMbump3 bump_left bump_left VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbump4 bump_right bump_right VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbump5 bump_mid bump_left VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; series pair carries I1*I2/(I1+I2)
XMbump6 bump_out bump_right bump_mid VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMbump7 bump_out bump_out VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* At 300 the fast loop keeps a third of its current, so it crosses over near 6 kHz, well below the
* preamplifier's own 28 kHz, and still settles the change of step in a few tens of us.
XMfast null_tail bump_out VSS VSS sg13_hv_nmos w=1.25u l=4u as=0.43p ad=0.43p ps=3.18u pd=3.18u ; 0.6 of the bump
XMfast_low null_tail fast_gate VSS VSS sg13_hv_nmos w=2.75u l=4u as=0.94p ad=0.94p ps=6.18u pd=6.18u ; with XMfast, twice the bump below 300
XMfast_pass30 fast_gate G30 bump_out VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfast_pass100 fast_gate G100 bump_out VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfast_off300 fast_gate G300 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CORRECTION
* The correction is a current into the first stage's mirror diode, so it acts exactly as the
* op-amp's own offset does and reaches OUT with the noise gain. One hold voltage is then right at
* every step.
XMtrim1 mirror hold trim VDDA sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; long to keep the null loop gain low
XMtrim2 trim hold VDDA VDDA sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMtrim_sink mirror small VSS VSS sg13_hv_nmos w=36u l=4u ng=18 as=7.74p ad=6.84p ps=49.8u pd=42.9u ; fixed 0.9 uA, 1.5 copies of the diode, about 5 mV of range

.ends preamp
