* Segcal charge amplifier

.subckt segcal_csa in out vref rst ibias vdd vss

* bias mirrors
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit NMOS, takes the 5 uA
XMB1 vbp ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the PMOS reference
XMB2 vbpc ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the PMOS cascode level
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit PMOS reference
XMP1 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the NMOS cascode level

* sink bias
* The sinks mirror a PMOS half unit on vbp, so they follow the tail over supply, corner and
* temperature. The line needs no filter, because its noise reaches both sinks and cancels in
* the mirror of XMP7 and XMP8.
XMBS vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half a PMOS unit, 2.8 uA at tt
XMBN vbn vbn vss vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ at the sinks' length

* cascode levels
* Each level is a diode at the cascode current density stacked on an rppd drop, so the
* devices under the cascodes keep that drop whatever the corner does to the thresholds.
* XMC1 takes its gate from the boost amplifier below, which holds fold1 at the drop of XRBN.
XMBNC vbnc vbnc rbn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMC2
XRBN rbn vss vss rppd w=0.5u l=69.2u b=0 $ 36 kOhm, folding nodes near 0.2 V, which keeps XMS1 saturated at ss and 85 C
XMBPC vbpc vbpc rbp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMP10
XRBP vdd rbp vss rppd w=0.5u l=69.3u b=0 $ 36 kOhm, 0.25 V across XMP7 and XMP8

* input pair
XMTAIL tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ five units, about 27 uA
XMIN1 fold1 in tail tail sg13_lv_pmos w=32u l=0.35u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ weak inversion, gm near 0.24 mS at ss and 85 C, 4 um fingers keep the drain load on the folding nodes small
XMIN2 fold2 vref tail tail sg13_lv_pmos w=32u l=0.35u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ matches XMIN1

* folded cascode
XMS1 fold1 vbn vss vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 9.6 times XMBN, 1.06 to 1.09 times the tail at every corner and supply, so that XMC1 keeps current whatever the pair steers
XMS2 fold2 vbn vss vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ matches XMS1
XMC1 out vgc fold1 vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ saturated with out at 0.35 V, short so that its gate loads the boost amplifier little, 8 um fingers
XMC2 nodex vbnc fold2 vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches XMC1, small drain and gate on the mirror path
XMP9 nodex vbpc pc2 vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ about 15 uA, wide so that out at 0.62 V leaves it 50 mV above saturation at ss and 85 C
XMP10 out vbpc pc1 vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches XMP9
XMP7 pc2 nodex vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ below the density of 4/1 um, so 60 mV of headroom at ss, mirror pole well above the crossing
XMP8 pc1 nodex vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XMP7

* gain boost of XMC1
* Without XCG the gate of XMC1 follows fold1 through its own Cgs above the booster's bandwidth,
* which lowers the cascode's gm there and costs phase margin. XCG must stay small all the same.
* The sinks carry more than the tail, so a large pulse can no longer turn XMC1 off and drive vgc
* to ground. At ss and 85 C XMC1 keeps about 3 uA and vgc stays within 0.1 V of its rest level at 150 fC.
XMGT gtail vbp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 of a unit, 4 uA, so that vgc slews back quickly after a large pulse
XMG1 gdiode rbn gtail vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong inversion lifts gtail, so XMG2 stays saturated with vgc near 0.5 V
XMG2 vgc fold1 gtail vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMG1
XMG3 gdiode gdiode vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for a booster gain near 17
XMG4 vgc gdiode vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMG3
XCG vgc vss cap_cmim w=8.2u l=8.2u $ 100 fF, large against the gate of XMC1

* feedback and load
XCF in out cap_cmim w=16.33u l=16.33u $ 403 fF, centres 2.5 mV/fC between the cap corners
XCL out vss cap_cmim w=18.2u l=18.2u $ 0.5 pF sets the loop bandwidth, the followers' 0.4 pF bound the noise at the latch

* reset switch and dummy
XMRST in rst out vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ low on resistance keeps the switch's lag out of the reset loop's crossing, pedestal within 0.02 fC
XMDUM in rstb in vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of XMRST takes back its charge
XMINVP rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter
XMINVN rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter

* wire loads
XCW1 in vss cparasitic c=10f $ pad to amplifier input
XCW2 out vss cparasitic c=10f $ output to feedback and load caps
XCW3 tail vss cparasitic c=5f $ across the input pair

.ends segcal_csa
