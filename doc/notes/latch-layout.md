# Latch layout

**Seen.** While the latch was drawn with the kit's own device generators, eleven problems came up. The 1.15 um unit capacitor came out as a 2 um capacitor, and the unit had no Vmim cut (KLayout MIM.h). DRC found M1.d and M2.d on small devices, M3.b next to vias on the tracks, M1.b in the NAND gates and at the tail device, TM1.a slivers at C0, M4.b between the tap riser and a bit line, NW.b notches in the switch row and V3.b at a plate riser in a slice. LVS put clkd on port clk.

**Cause.** Four of the problems came from the kit's device generators, the others from the wiring, the wells and the place of one label. Each problem, its cause and its fix:

| Seen | Cause | Fix |
|---|---|---|
| The 1.15 um unit came out as a 2 um capacitor | the generator clamps w and l to its wmin and lmin of 2.00 in its check routine | the unit is made with `magic::gencell_makecell`, which skips that check, and wmin and lmin are passed as 1.15 |
| The unit had no Vmim cut (KLayout MIM.h) | the generator insets the contact area by 0.2 um and Magic then places the 0.42 um cut 0.36 um inside that area, which does not fit in 1.15 um | the unit is drawn with `cap_surround 0`, which leaves one centred cut with 0.365 um of MIM around it |
| M1.d and M2.d on small devices | the generator puts Via1 and Metal2 on every terminal and a gate contact at both ends | every device is made with `viasrc 0 viadrn 0 viagate 0` and one gate contact, on the channel side of its row |
| M3.b next to vias on the tracks | vertical via pads on Metal3 came within 0.2 um of the neighbouring track | pads are laid along each layer's wiring direction, horizontal on Metal3 and Metal5 |
| M1.b in the NAND gates | a 0.26 um Metal1 jumper between the series devices came 0.16 um from the gate bar | the jumper is 0.16 um, the contact strip's own height |
| M1.b at the tail device | at 0.5 um length the generator's gate pad is 0.46 um wide and met the source strips' rail wires | the tail's gate faces the quad and its drain is reached in Metal2 |
| LVS put clkd on port clk | the clk label sat on the axis, where the clkd riser in Metal4 passes over the clk track, and the label attached to the riser | the clk label sits on the clk track at x = -6.5, where no other metal lies |
| TM1.a slivers at C0 | C0's plate sits 0.25 um off the rows, so straps that overlapped its edge left a 0.57 um step | only the straps of rows 7 and 8, which lie wholly inside C0's height, enter it |
| M4.b between the tap riser and a bit line | a line moved to 0.7 um off its column centre came 0.2 um from the node's riser | lines keep at least 0.55 um, centre to centre, from every other Metal4 line that shares their height |
| NW.b notches in the switch row | the NWell of each PMOS hangs from the band under the vdd rail, and two of them came 0.07 um apart | wells closer than 0.62 um are filled between |
| V3.b at a plate riser in a slice | a riser of a plate net and a drain stub dropped Via3 0.3 um apart on the same track | the plate nets left the slices for the switch row, where each line meets its drains at one place |

**Fix.** Each problem was fixed as the table gives. The latch `segcal_latch` is now drawn by `layout/segcal_latch.tcl`, a Magic script that places the kit's own device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`, `sg13g2::cap_cmim`) and wires them with straight Metal1 to TopMetal1 shapes. It is built with `make layout`, which writes `build/layout/segcal_latch.gds` and the .mag files, and extracted with `make pex`, which writes `build/extracted/segcal_latch.spice`. `make layout-png` renders `doc/plots/segcal_latch_layout.png` with `layout/render_png.py`. None of the built files is committed.

The cell is 100.0 um wide and 82.4 um tall (8237.5 um2, the figure segcal_latch.area_um2 of the LVS check). The latch axis is x = 0, node p and the inp side lie to the left, and the script draws each side with the same code and a sign, so every device and every wire of one side has its mirror image on the other. The only exceptions are the two places where a pair of nets must cross the axis, which are described below.

The cell holds these regions:

| Region, from the bottom | y (um) | Contents |
|---|---|---|
| Input quad | -20.9 to 0 | XM1 and XM2 as a cross-quad of four 5 um halves (XM1 at top left and bottom right, XM2 at top right and bottom left), one shorted dummy at each row end, the tail XMT (two fingers of 1 um) below on the axis, inp and inn on Metal2 risers at x = 3.6 and -3.6 |
| Core row | 0 to 12.9 | the cross-coupled pair and its pull-ups (XM3/XM5, XM4/XM6) next to the axis, then outward on each side the precharge devices, the two output inverters, one NAND of the SR latch and one half of each clock inverter (XMC1 at 12.9 um, XMC2 at 14.3 um) |
| Bank drivers | 12.9 to 22.0 | six slices a side, in the order 0, 1, 2, 4, 3, 5 from the axis, each with the two inverters and the NAND of the bit and clkb |
| Switch row | 22.0 to 27.8 | the bottom-plate switches XMS (above the vss rail) and XMR (below a vdd rail at 27.8) of every bit, each pair right under the line of its bit (two fingers for bit 4, four for bit 5) |
| Capacitor arrays | 22.8 to 61.5 | one array a side on a 3.3 um pitch, 8 columns by 10 rows inside a ring of 40 dummy units, whose bottom row lies over the NMOS switches |

In each array, C0 fills the 4 by 4 slots next to the axis at the top. Bit 3 takes rows 0 to 3 of columns 5 and 6, and bit 5 the rest of the outer four columns. Bit 4 takes the inner four columns in rows 2 to 5, bit 2 rows 0 and 1 of columns 2 and 3, bit 1 rows 0 and 1 of column 1 and bit 0 the slot nearest the axis in row 0. The slot above bit 0 holds no unit. It is the tap, where the internal node's Metal4 riser meets a short Metal5 piece and a TopVia1 under the row 1 strap.

The top plates are joined by one TopMetal1 strap on each row, 1.64 um wide, and a bar over column 4. Only the straps of rows 7 and 8 enter C0, because C0's plate sits a quarter pitch off the rows and a shorter overlap leaves a sliver under TM1.a. The bottom plates of a bit are joined by 0.6 um Metal5 bridges, up each column and across at the lowest row that two columns share, so that the plates of every bit form one tree. One 0.2 um Metal4 line leaves each tree by Via4 at a unit of row 0 and drops to the switches of its bit, without passing under a plate of another bit. Bit 4 leaves at row 2 in the gap between columns 3 and 4, through a short Metal5 tab. The dummy units have both plates on vss, through a Metal5 and a TopMetal1 ring that are joined by TopVia1 between the units, and the ring reaches the vss rail of the bank drivers by a Metal4 line at x = -1.7 and 1.7. C0's bottom plate is strapped to the ring in Metal5.

In the switch row, each pair has its drains and its line on the axis side and its gates on the far side. The two drains meet in a Metal2 line of about 1.8 um, and the PMOS of each bit sits only as far above its NMOS as their gate bars allow. Each PMOS has its own NWell, which joins the band under the vdd rail, and wells that come closer than NW.b allows are filled between. The on and pre lines of a bit rise in Metal4 from the tracks of its slice straight to the gate contacts. The plate nets carry 1.3 to 2.6 fF of load for bits 0 to 2, which the note on the binary weights of the drawn banks lists.

Every Metal3 track of the core row carries one net on the left and its mirror on the right, or a clock net across the whole row. From the bottom the tracks are clk, clkb, clkd, p and n, outp and outn (the drains), outn and outp (the gates of the other side), bufap and bufan, setp and setn, hit and hitb (the NAND outputs), hitb and hit (the NAND inputs). The outputs and the lines of the SR latch change sides at the axis through a crossover: two Metal4 risers at 0.4 um either side of the axis and a 1.8 um Metal5 bridge of outp (and of hit) on the upper track. The bridge is the only unmirrored piece of the row, and no clock line passes near it. clkb rises to the bank drivers in Metal4 at x = -13.6 and 13.6. clkd falls in Metal4 on the axis to the tail, whose gate has a contact at each end, joined in Metal3 at y = -19.6.

In the quad, the nets that cross the axis lie on both sides of the pair that does not. At the top inp runs above the p and n track and inn below it, at the bottom n runs above the inp and inn track and p below it. The inn riser is drawn on past p at both ends, and two short Metal2 stubs continue the inn gate contact and the n drain, so that each riser and contact meets the same tracks as its mirror. Nodes p and n leave the quad on Metal2 risers at x = -5.0 and 5.0 and rise in Metal4 through the core row and the bank drivers, step inwards by 1.2 um over the vss rail of the slices, and continue to the tap.

Every mirror pair of couplings in the extraction agrees within 0.07 fF. The note on the off-centre trip lists the couplings before and after.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal2 | risers beside the quad |
| clk | Metal3 | clk track of the core row, left of the axis |
| hit | Metal3 | hit track of the core row |
| trimp0..trimp5, trimn0..trimn5 | Metal3 | input track of each slice |
| vdd | Metal1 | shared rail of the core row and the bank drivers, left end; the rail of the switch row is joined to it by Metal2 at both cell edges |
| vss | Metal1 | rail under the core row, left end; the three vss rails are joined by Metal2 at both cell edges |

**After.** The whole configuration, `signoff run signoff/latch.toml -j 2` (2026-12-23), ran DRC, LVS and the planted fault on the layout with the switch row, and the latch bench at the three corners and at 0 and 85 C on its extraction. It ended with SIGNOFF PASS:

```
PASS  lock         1 of 1 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 10 s
PASS  spec         3 of 3 items passed, 223 s
PASS  faults       1 of 1 items passed, 3 s
SIGNOFF PASS latch: 6 passed; not applicable: lef, rebuilt, goals
```

LVS matched 279 devices and 18 ports. XM7 and XM8 are drawn as two fingers of 2 um each, and XMC1 and XMC2 as two mirrored halves, which LVS merges. The faults check caught the planted fault `tests/faults/latch_unit_open.patch` (the top unit of bit 5 in column 5 on node p loses its Metal5 bridge, so its bottom plate floats) by LVS, with the clean layout passing.

The latch bench gave, at the latch input:

| run | offset0_mv | step_p_mv | step_n_mv | delay_ns | power_uw |
|---|---|---|---|---|---|
| tt, 0 C | 0.08 | 0.72 | 0.76 | 2.2 | 110 |
| tt, 85 C | 0.08 | 0.76 | 0.76 | 2.4 | 111 |
| ss, 0 C | 0.08 | 0.68 | 0.68 | 3.5 | 92 |
| ss, 85 C | 0.08 | 0.72 | 0.72 | 3.8 | 92 |
| ff, 0 C | 0.04 | 0.80 | 0.76 | 1.5 | 129 |
| ff, 85 C | 0.08 | 0.80 | 0.80 | 1.7 | 130 |

The row trim_step was met with 0.80 mV at worst (ff), against at most 0.9 mV, and offset_drawn with 0.08 mV, against 0.3 mV. The steps are about a quarter larger than on the layout with the switches in the slices (0.52 to 0.64 mV), because the unit of bit 0 now loses less to the load of its plate.

The extraction holds 372.8 fF of wiring capacitance in all (the figure segcal_latch.wiring_fF). Node p carries 44.5 fF and node n 44.4 fF. Every mirror pair of couplings agrees within 0.07 fF. The load of each bottom-plate net is in the note on the binary weights of the drawn banks, together with the trips of the bank at its carries.

The extracted latch draws about 25 uW more than the schematic (85 uW at tt), mostly for the wiring of p, n and the clock lines, which swing rail to rail every cycle.
