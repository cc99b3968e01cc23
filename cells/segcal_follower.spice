* Segcal follower pair

.subckt segcal_follower inp inn outp outn ibias vdd vss

* bias mirrors
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit NMOS, takes the 5 uA
XMB1 vbp ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half unit, 2.5 uA to save power
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS reference, long for matching

* current sources
XMCSP outp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ three references, about 7 uA, 0.15 V minimum drop
XMCSN outn vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches XMCSP

* followers
* Each sits in its own n-well tied to its source, so no body effect and both shift alike.
XMSFP vss inp outp outp sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ VSG near 0.5 V puts outp near 0.85 V
XMSFN vss inn outn outn sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMSFP

* load caps
XCLP outp vss cap_cmim w=16.3u l=16.3u $ 0.4 pF bounds the kT/C at the latch input
XCLN outn vss cap_cmim w=16.3u l=16.3u $ matches XCLP

* wire loads
XCW1 outp vss cparasitic c=5f $ follower to its load cap
XCW2 outn vss cparasitic c=5f $ follower to its load cap

.ends segcal_follower
