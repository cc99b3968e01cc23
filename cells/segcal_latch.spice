* Segcal StrongARM latch

.subckt segcal_latch inp inn clk trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 hit vdd vss

* clock buffer, clk -> clkb -> clkd
XMC1N clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clkb drives 12 bank NAND gates and the second stage
XMC1P clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XMC1N for equal edges
XMC2N clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clkd drives the tail and the four precharge gates
XMC2P clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice XMC2N for equal edges

* tail and input pair
XMT tail clkd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long tail limits the start current so the pair stays near weak inversion, I/gm under 50 mV
XM1 p inp tail vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide at that current for weak inversion; only 1.3 um2 of gate, so its mismatch is left to the trim
XM2 n inn tail vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XM1

* cross-coupled pair
XM3 outp outn p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ regeneration; the drawn latch decides in 3.5 to 3.8 ns at ss with 5 fF on hit (latch configuration, 2026-12-23)
XM4 outn outp n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM3
XM5 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of XM3, enough to restore the high side
XM6 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM5

* precharge during clk low
XM7 p clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ settles C0, a full bank and the drawn wiring, about 0.33 pF, to vdd by the next edge at ss; at 1 um a residue that followed the last decision was left
XM8 n clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM7
XM9 outp clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outputs carry only gates, 1 um suffices
XM10 outn clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XM9

* fixed node capacitance C0
XC0P p vss cap_cmim w=9.7u l=9.7u $ about 145 fF; with the 44 fF of drawn wiring on p it sets the step, (Cu/C0)(I/gm), near 0.7 mV at ss and the range over 30 mV
XC0N n vss cap_cmim w=9.7u l=9.7u $ matches XC0P

* trim bank on node p (inp side), bits of 1, 2, 4, 7, 14 and 28 units
* Each unit hangs from the node by its top plate and is switched at its bottom plate. A bit
* that is on grounds the plate through an NMOS, which keeps full drive at every corner; a
* bit that is off lets the plate float in evaluation after a PMOS held it at vdd.
XMIP0N trimbp0 trimp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ driver from the logic line, minimum size, sees one gate pair
XMIP0P trimbp0 trimp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIP0N
XMOP0N onp0 trimbp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second inverter restores the polarity for the switch
XMOP0P onp0 trimbp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMOP0N
XMAP0N1 prep0 trimbp0 nap0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pre = NAND(trimb, clkb): low only in precharge with the bit off
XMAP0N2 nap0 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAP0P1 prep0 trimbp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAP0P2 prep0 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSP0 fp0 onp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum NMOS for one unit; on-resistance times 2 fF is far below 1 ns
XMRP0 fp0 prep0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds the floating bottom plate at vdd through precharge
XUP0_0 p fp0 cap_cmim w=1.15u l=1.15u $ unit: 1.15 um square, 2.2 fF, the smallest that meets MIM.a and MIM.f
XMIP1N trimbp1 trimp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIP1P trimbp1 trimp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIP1N
XMOP1N onp1 trimbp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMOP1P onp1 trimbp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMOP1N
XMAP1N1 prep1 trimbp1 nap1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAP1N2 nap1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAP1P1 prep1 trimbp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAP1P2 prep1 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSP1 fp1 onp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 x bit 0, so every bit settles with the same time constant
XMRP1 fp1 prep1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 x bit 0, as XMSP1
XUP1_0 p fp1 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP1_1 p fp1 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIP2N trimbp2 trimp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIP2P trimbp2 trimp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIP2N
XMOP2N onp2 trimbp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMOP2P onp2 trimbp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMOP2N
XMAP2N1 prep2 trimbp2 nap2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAP2N2 nap2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAP2P1 prep2 trimbp2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAP2P2 prep2 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSP2 fp2 onp2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two fingers of 0.8 um, over 10 x bit 0: its drain junctions add the plate load that keeps bit 2 from outweighing bits 0 and 1
XMRP2 fp2 prep2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as XMSP2
XUP2_0 p fp2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP2_1 p fp2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP2_2 p fp2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP2_3 p fp2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIP3N trimbp3 trimp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIP3P trimbp3 trimp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIP3N
XMOP3N onp3 trimbp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMOP3P onp3 trimbp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMOP3N
XMAP3N1 prep3 trimbp3 nap3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAP3N2 nap3 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAP3P1 prep3 trimbp3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAP3P2 prep3 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSP3 fp3 onp3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as bit 2, whose plate load also keeps bit 3 from outweighing bits 0 to 2
XMRP3 fp3 prep3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as XMSP3
XUP3_0 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP3_1 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP3_2 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP3_3 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP3_4 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP3_5 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP3_6 p fp3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIP4N trimbp4 trimp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIP4P trimbp4 trimp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIP4N
XMOP4N onp4 trimbp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMOP4P onp4 trimbp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMOP4N
XMAP4N1 prep4 trimbp4 nap4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAP4N2 nap4 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAP4P1 prep4 trimbp4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAP4P2 prep4 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSP4 fp4 onp4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 16 x bit 0, so every bit settles with the same time constant
XMRP4 fp4 prep4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 16 x bit 0, as XMSP4
XUP4_0 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_1 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_2 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_3 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_4 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_5 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_6 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_7 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_8 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_9 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_10 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_11 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_12 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP4_13 p fp4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIP5N trimbp5 trimp5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIP5P trimbp5 trimp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIP5N
XMOP5N onp5 trimbp5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMOP5P onp5 trimbp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMOP5N
XMAP5N1 prep5 trimbp5 nap5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAP5N2 nap5 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAP5P1 prep5 trimbp5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAP5P2 prep5 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSP5 fp5 onp5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 32 x bit 0, so every bit settles with the same time constant
XMRP5 fp5 prep5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 32 x bit 0, as XMSP5
XUP5_0 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_1 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_2 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_3 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_4 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_5 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_6 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_7 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_8 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_9 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_10 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_11 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_12 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_13 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_14 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_15 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_16 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_17 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_18 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_19 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_20 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_21 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_22 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_23 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_24 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_25 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_26 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUP5_27 p fp5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0

* trim bank on node n (inn side), as on node p
XMIN0N trimbn0 trimn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ driver from the logic line, minimum size, sees one gate pair
XMIN0P trimbn0 trimn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIN0N
XMON0N onn0 trimbn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second inverter restores the polarity for the switch
XMON0P onn0 trimbn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMON0N
XMAN0N1 pren0 trimbn0 nan0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pre = NAND(trimb, clkb): low only in precharge with the bit off
XMAN0N2 nan0 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAN0P1 pren0 trimbn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAN0P2 pren0 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSN0 fn0 onn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum NMOS for one unit; on-resistance times 2 fF is far below 1 ns
XMRN0 fn0 pren0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds the floating bottom plate at vdd through precharge
XUN0_0 n fn0 cap_cmim w=1.15u l=1.15u $ unit: 1.15 um square, 2.2 fF, the smallest that meets MIM.a and MIM.f
XMIN1N trimbn1 trimn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIN1P trimbn1 trimn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIN1N
XMON1N onn1 trimbn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMON1P onn1 trimbn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMON1N
XMAN1N1 pren1 trimbn1 nan1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAN1N2 nan1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAN1P1 pren1 trimbn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAN1P2 pren1 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSN1 fn1 onn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 x bit 0, so every bit settles with the same time constant
XMRN1 fn1 pren1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 x bit 0, as XMSN1
XUN1_0 n fn1 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN1_1 n fn1 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIN2N trimbn2 trimn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIN2P trimbn2 trimn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIN2N
XMON2N onn2 trimbn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMON2P onn2 trimbn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMON2N
XMAN2N1 pren2 trimbn2 nan2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAN2N2 nan2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAN2P1 pren2 trimbn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAN2P2 pren2 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSN2 fn2 onn2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two fingers of 0.8 um, over 10 x bit 0: its drain junctions add the plate load that keeps bit 2 from outweighing bits 0 and 1
XMRN2 fn2 pren2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as XMSN2
XUN2_0 n fn2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN2_1 n fn2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN2_2 n fn2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN2_3 n fn2 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIN3N trimbn3 trimn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIN3P trimbn3 trimn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIN3N
XMON3N onn3 trimbn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMON3P onn3 trimbn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMON3N
XMAN3N1 pren3 trimbn3 nan3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAN3N2 nan3 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAN3P1 pren3 trimbn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAN3P2 pren3 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSN3 fn3 onn3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as bit 2, whose plate load also keeps bit 3 from outweighing bits 0 to 2
XMRN3 fn3 pren3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as XMSN3
XUN3_0 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN3_1 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN3_2 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN3_3 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN3_4 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN3_5 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN3_6 n fn3 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIN4N trimbn4 trimn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIN4P trimbn4 trimn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIN4N
XMON4N onn4 trimbn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMON4P onn4 trimbn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMON4N
XMAN4N1 pren4 trimbn4 nan4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAN4N2 nan4 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAN4P1 pren4 trimbn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAN4P2 pren4 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSN4 fn4 onn4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 16 x bit 0, so every bit settles with the same time constant
XMRN4 fn4 pren4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 16 x bit 0, as XMSN4
XUN4_0 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_1 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_2 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_3 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_4 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_5 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_6 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_7 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_8 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_9 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_10 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_11 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_12 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN4_13 n fn4 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XMIN5N trimbn5 trimn5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMIN5P trimbn5 trimn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMIN5N
XMON5N onn5 trimbn5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMON5P onn5 trimbn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice XMON5N
XMAN5N1 pren5 trimbn5 nan5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as bit 0
XMAN5N2 nan5 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND lower device
XMAN5P1 pren5 trimbn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up, weak is enough
XMAN5P2 pren5 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NAND pull-up
XMSN5 fn5 onn5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 32 x bit 0, so every bit settles with the same time constant
XMRN5 fn5 pren5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 32 x bit 0, as XMSN5
XUN5_0 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_1 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_2 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_3 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_4 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_5 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_6 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_7 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_8 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_9 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_10 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_11 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_12 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_13 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_14 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_15 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_16 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_17 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_18 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_19 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_20 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_21 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_22 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_23 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_24 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_25 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_26 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0
XUN5_27 n fn5 cap_cmim w=1.15u l=1.15u $ unit, as bit 0

* output buffers: each side sees the same load whatever the SR latch holds
XMBP1N bufap outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, loads outp with about 1 fF
XMBP1P bufap outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMBP2N setp bufap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restores the polarity of outp
XMBP2P setp bufap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMBN1N bufan outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, loads outn with about 1 fF
XMBN1P bufan outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMBN2N setn bufan vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restores the polarity of outn
XMBN2P setn bufan vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS

* NAND SR latch: setp falls when inp wins and sets hit; both high in precharge hold it
XMNA1 hit setp xa vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair at 0.6 um drives the hit line and 5 fF of wire
XMNA2 xa hitb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as above
XMPA1 hit setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ parallel pull-up
XMPA2 hit hitb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ parallel pull-up
XMNB1 hitb setn xb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair at 0.6 um drives the hit line and 5 fF of wire
XMNB2 xb hit vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as above
XMPB1 hitb setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ parallel pull-up
XMPB2 hitb hit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ parallel pull-up

.ends segcal_latch
