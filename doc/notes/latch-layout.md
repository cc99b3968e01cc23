# Latch layout

The latch `segcal_latch` is drawn by `layout/segcal_latch.tcl`, a Magic script that places the kit's own device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`, `sg13g2::cap_cmim`) and wires them with straight Metal1 to TopMetal1 shapes. You build it with `make layout`, which writes `build/layout/segcal_latch.gds` and the .mag files, and you extract it with `make pex`, which writes `build/extracted/segcal_latch.spice`. `make layout-png` renders `doc/plots/segcal_latch_layout.png` with `layout/render_png.py`. None of the built files is committed.

The cell is 100.0 um wide and 86.3 um tall (8627.5 um2, the figure segcal_latch.area_um2 of the LVS check). The latch axis is x = 0, node p and the inp side lie to the left, and every shape of one side is the mirror image of the other, because the script draws each side with the same code and a sign.

## Floorplan

| Region, from the bottom | y (um) | Contents |
|---|---|---|
| Input quad | -20.9 to 0 | XM1 and XM2 as a cross-quad of four 5 um halves (XM1 at top left and bottom right, XM2 at top right and bottom left), one shorted dummy at each row end, the tail XMT (two fingers of 1 um) below on the axis, inp and inn on Metal2 risers at x = 3.6 and -3.6 |
| Core row | 0 to 12.9 | clock buffer XMC1 and XMC2 on the axis, then outward on each side the cross-coupled pair and its pull-up (XM3/XM5, XM4/XM6), the precharge devices, the two output inverters and one NAND of the SR latch |
| Bank drivers | 12.9 to 22.0 | six slices a side, bit 0 nearest the axis, each with the two inverters, the NAND of the bit and clkb, and the bottom-plate switches XMS and XMR (two fingers for bit 4, four for bit 5) |
| Bit channel | 22.0 to 26.4 | six Metal3 tracks a side that carry fp0..fp5 and fn0..fn5 from the slices to the Metal4 lines of the array |
| Capacitor arrays | 26.4 to 65.4 | one array a side on a 3.3 um pitch, 8 columns by 10 rows inside a ring of 40 dummy units |

In each array, C0 fills the 4 by 4 slots next to the axis at the top. Bit 5 takes the outer four columns in rows 0 to 7 and bit 3 rows 8 and 9 of those columns. Bit 4 takes the inner four columns in rows 2 to 5, bit 2 rows 0 and 1 of columns 2 and 3, bit 1 column 1 and bit 0 the slot above the tap. The slot nearest the axis in row 0 holds no unit. It carries the via stack from the Metal4 line of the internal node up to the TopMetal1 sheet that joins the top plates of C0 and the 63 units. Each unit's bottom plate drops by Via4 onto a Metal4 line of its bit, which runs under its column down to the bit channel. The dummy units have both plates on vss, through a Metal5 and a TopMetal1 ring that are joined by TopVia1 between the units, and the ring reaches the vss rail of the bank drivers by a Metal4 line at x = -1.7 and 1.7. C0's bottom plate is strapped to the ring in Metal5.

The clock runs on the axis: clk enters XMC1, clkb rises to the bank drivers in Metal4 at x = -0.6, and clkd falls to the tail in Metal4 at x = 0.88. Nodes p and n leave the quad on Metal2 risers at x = -5.0 and 5.0 and rise in Metal4 at the same places through the core row and the bank drivers to their tap slots, so both are routed alike.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal2 | risers beside the quad |
| clk | Metal2 | gate riser of XMC1 |
| hit | Metal3 | hit track of the core row |
| trimp0..trimp5, trimn0..trimn5 | Metal3 | input track of each slice |
| vdd | Metal1 | shared rail of the core row and the bank drivers, left end |
| vss | Metal1 | rail under the core row, left end; the three vss rails are joined by Metal2 at both cell edges |

## Results

`signoff run signoff/latch.toml --only drc,lvs,pex,faults -j 1` was run on 2026-12-23 on the netlist in which XM7 and XM8 are 4 um wide. It printed:

```
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 17 s
PASS  faults       1 of 1 items passed, 3 s
```

LVS matched 279 devices and 18 ports. XM7 and XM8 are drawn as two fingers of 2 um each. The faults check caught the planted fault `tests/faults/latch_unit_open.patch` (one unit of bit 5 on node p whose bottom plate misses its bit line) by LVS, with the clean layout passing.

The extraction (`make pex`, 2026-12-23) holds 426 fF of wiring capacitance in all (the figure segcal_latch.wiring_fF). Node p carries 52.4 fF and node n 52.9 fF, against the 5 fF that the schematic used to estimate. An earlier whole run, `signoff run signoff/latch.toml -j 2` of 2026-12-23, was made with XM7 and XM8 still 1 um wide. It passed lock, drc, lvs and pex. It was stopped during the latch bench, because at tt the extraction never tripped in the bench's narrow ramps, so the trim_step row has no figure yet. No run at ss or ff was made on the extraction. The note on the off-centre trip of the drawn latch gives the figures that were printed and the couplings behind them.

## Problems met while drawing

| Seen | Cause | Fix |
|---|---|---|
| The 1.15 um unit came out as a 2 um capacitor | the generator clamps w and l to its wmin and lmin of 2.00 in its check routine | the unit is made with `magic::gencell_makecell`, which skips that check, and wmin and lmin are passed as 1.15 |
| The unit had no Vmim cut (KLayout MIM.h) | the generator insets the contact area by 0.2 um and Magic then places the 0.42 um cut 0.36 um inside that area, which does not fit in 1.15 um | the unit is drawn with `cap_surround 0`, which leaves one centred cut with 0.365 um of MIM around it |
| M1.d and M2.d on small devices | the generator puts Via1 and Metal2 on every terminal and a gate contact at both ends | every device is made with `viasrc 0 viadrn 0 viagate 0` and one gate contact, on the channel side of its row |
| M3.b next to vias on the tracks | vertical via pads on Metal3 came within 0.2 um of the neighbouring track | pads are laid along each layer's wiring direction, horizontal on Metal3 and Metal5 |
| M1.b in the NAND gates | a 0.26 um Metal1 jumper between the series devices came 0.16 um from the gate bar | the jumper is 0.16 um, the contact strip's own height |
| M1.b at the tail device | at 0.5 um length the generator's gate pad is 0.46 um wide and met the source strips' rail wires | the tail's gate faces the quad and its drain is reached in Metal2 |
