* Segcal charge amplifier

.subckt segcal_csa in out vref rst ibias vdd vss

* bias mirrors
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit NMOS, takes the 5 uA
XMB1 vbp ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the PMOS reference
XMB2 vbpc ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the PMOS cascode level
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit PMOS reference
XMP1 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the NMOS cascode level

* cascode levels
* Each level is a diode at the cascode current density stacked on an rppd drop, so the
* devices under the cascodes keep that drop whatever the corner does to the thresholds.
XMBNC vbnc vbnc rbn vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ density of XMC1
XRBN rbn vss vss rppd w=0.5u l=61.5u b=0 $ 32 kOhm, folding nodes near 0.19 V
XMBPC vbpc vbpc rbp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMP10
XRBP vdd rbp vss rppd w=0.5u l=77u b=0 $ 40 kOhm, 0.2 V across XMP7 and XMP8

* input pair
XMTAIL tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ five units, about 27 uA
XMIN1 fold1 in tail tail sg13_lv_pmos w=48u l=0.35u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ weak inversion, gm near 0.3 mS, tail stays below 0.85 V at ss
XMIN2 fold2 vref tail tail sg13_lv_pmos w=48u l=0.35u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ matches XMIN1

* folded cascode
XMS1 fold1 ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ four units, about 19 uA, long for low gm
XMS2 fold2 ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches XMS1
XMC1 out vbnc fold1 vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ weak inversion, saturated with out at 0.35 V
XMC2 nodex vbnc fold2 vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches XMC1
XMP9 nodex vbpc pc2 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ out reaches 0.72 V at ss before it leaves saturation
XMP10 out vbpc pc1 vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches XMP9
XMP7 pc2 nodex vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate, mirror pole near 100 MHz
XMP8 pc1 nodex vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMP7

* feedback and load
XCF in out cap_cmim w=16.33u l=16.33u $ 403 fF, centres 2.5 mV/fC between the cap corners
XCL out vss cap_cmim w=25.8u l=25.8u $ 1 pF sets the loop bandwidth and the noise

* reset switch and dummy
XMRST in rst out vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a few kOhm on keeps the reset loop near 64 deg, pedestal near 0.01 fC
XMDUM in rstb in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of XMRST takes back its charge
XMINVP rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter
XMINVN rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter

* wire loads
XCW1 in vss cparasitic c=10f $ pad to amplifier input
XCW2 out vss cparasitic c=10f $ output to feedback and load caps
XCW3 tail vss cparasitic c=5f $ across the input pair

.ends segcal_csa
