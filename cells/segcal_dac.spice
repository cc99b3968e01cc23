* Segcal threshold DAC

.subckt segcal_dac code0 code1 code2 code3 code4 vlo vhi out vdd vss

* code buffers
* Two inverters a line, so the tree sees this cell's own edges and the logic drives only a small gate.
XMIN0 cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ first stage, minimum
XMIP0 cb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for balanced edges
XMTN0 ct0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives up to 32 switch gates
XMTP0 ct0 cb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMIN1 cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ first stage, minimum
XMIP1 cb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for balanced edges
XMTN1 ct1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives up to 32 switch gates
XMTP1 ct1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMIN2 cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ first stage, minimum
XMIP2 cb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for balanced edges
XMTN2 ct2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives up to 32 switch gates
XMTP2 ct2 cb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMIN3 cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ first stage, minimum
XMIP3 cb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for balanced edges
XMTN3 ct3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives up to 32 switch gates
XMTP3 ct3 cb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMIN4 cb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ first stage, minimum
XMIP4 cb4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for balanced edges
XMTN4 ct4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives up to 32 switch gates
XMTP4 ct4 cb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS

* resistor string
* 32 equal units from vlo to vhi. Tap k is vlo plus k steps, so code 0 is the baseline at vlo.
* The units are 2 um wide because the string's own resistance, largest at mid-scale, set the slowest
* step. At 0.5 um the step from 0 to 20 took 65 ns to settle within 0.1 mV at ss, 0 C, and 2 um
* brings the slowest step of the range (0 to 25) to 41 ns.
XR0 vlo t1 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR1 t1 t2 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR2 t2 t3 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR3 t3 t4 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR4 t4 t5 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR5 t5 t6 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR6 t6 t7 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR7 t7 t8 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR8 t8 t9 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR9 t9 t10 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR10 t10 t11 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR11 t11 t12 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR12 t12 t13 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR13 t13 t14 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR14 t14 t15 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR15 t15 t16 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR16 t16 t17 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR17 t17 t18 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR18 t18 t19 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR19 t19 t20 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR20 t20 t21 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR21 t21 t22 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR22 t22 t23 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR23 t23 t24 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR24 t24 t25 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR25 t25 t26 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR26 t26 t27 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR27 t27 t28 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR28 t28 t29 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR29 t29 t30 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR30 t30 t31 vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA
XR31 t31 vhi vss rppd w=2u l=1u b=0 $ about 0.18 kOhm, string near 5.8 kOhm so the references carry 7 uA

* switch tree
* NMOS pass devices. The taps sit at 0.35 to 0.39 V, so even at 1.08 V the gate drive is 0.69 V.
* Each is 4 um wide. At 2 um the taps near vhi, which leave the least gate drive, took 91 ns
* to settle within 0.1 mV after a step from code 0 to 31 at ss, and 4 um brings that to 42 ns.
XMS0 vlo cb0 s0_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS1 t1 ct0 s0_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS2 t2 cb0 s0_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS3 t3 ct0 s0_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS4 t4 cb0 s0_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS5 t5 ct0 s0_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS6 t6 cb0 s0_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS7 t7 ct0 s0_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS8 t8 cb0 s0_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS9 t9 ct0 s0_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS10 t10 cb0 s0_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS11 t11 ct0 s0_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS12 t12 cb0 s0_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS13 t13 ct0 s0_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS14 t14 cb0 s0_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS15 t15 ct0 s0_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS16 t16 cb0 s0_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS17 t17 ct0 s0_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS18 t18 cb0 s0_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS19 t19 ct0 s0_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS20 t20 cb0 s0_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS21 t21 ct0 s0_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS22 t22 cb0 s0_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS23 t23 ct0 s0_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS24 t24 cb0 s0_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS25 t25 ct0 s0_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS26 t26 cb0 s0_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS27 t27 ct0 s0_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS28 t28 cb0 s0_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS29 t29 ct0 s0_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS30 t30 cb0 s0_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, even side, on when code0 is low
XMS31 t31 ct0 s0_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 0, odd side
XMS32 s0_0 cb1 s1_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS33 s0_1 ct1 s1_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS34 s0_2 cb1 s1_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS35 s0_3 ct1 s1_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS36 s0_4 cb1 s1_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS37 s0_5 ct1 s1_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS38 s0_6 cb1 s1_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS39 s0_7 ct1 s1_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS40 s0_8 cb1 s1_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS41 s0_9 ct1 s1_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS42 s0_10 cb1 s1_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS43 s0_11 ct1 s1_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS44 s0_12 cb1 s1_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS45 s0_13 ct1 s1_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS46 s0_14 cb1 s1_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, even side, on when code1 is low
XMS47 s0_15 ct1 s1_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 1, odd side
XMS48 s1_0 cb2 s2_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, even side, on when code2 is low
XMS49 s1_1 ct2 s2_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, odd side
XMS50 s1_2 cb2 s2_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, even side, on when code2 is low
XMS51 s1_3 ct2 s2_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, odd side
XMS52 s1_4 cb2 s2_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, even side, on when code2 is low
XMS53 s1_5 ct2 s2_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, odd side
XMS54 s1_6 cb2 s2_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, even side, on when code2 is low
XMS55 s1_7 ct2 s2_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 2, odd side
XMS56 s2_0 cb3 s3_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 3, even side, on when code3 is low
XMS57 s2_1 ct3 s3_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 3, odd side
XMS58 s2_2 cb3 s3_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 3, even side, on when code3 is low
XMS59 s2_3 ct3 s3_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 3, odd side
XMS60 s3_0 cb4 out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 4, even side, on when code4 is low
XMS61 s3_1 ct4 out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ level 4, odd side

* output filter
* About 1 pF keeps the kT/C of the string and tree near 70 uV at 85 C, under the DAC's noise share.
XCO out vss cap_cmim w=25.8u l=25.8u $ about 1 pF

* wire loads
XCW1 out vss cparasitic c=8f $ dac_out to the follower, about 50 um
XCW2 ct0 vss cparasitic c=3f $ code line across the tree
XCW3 ct1 vss cparasitic c=3f $ code line across the tree
XCW4 ct2 vss cparasitic c=3f $ code line across the tree
XCW5 ct3 vss cparasitic c=3f $ code line across the tree
XCW6 ct4 vss cparasitic c=3f $ code line across the tree
.ends segcal_dac
