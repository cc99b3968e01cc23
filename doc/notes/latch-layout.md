# Latch layout

The latch `segcal_latch` is drawn by `layout/segcal_latch.tcl`, a Magic script that places the kit's own device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`, `sg13g2::cap_cmim`) and wires them with straight Metal1 to TopMetal1 shapes. You build it with `make layout`, which writes `build/layout/segcal_latch.gds` and the .mag files, and you extract it with `make pex`, which writes `build/extracted/segcal_latch.spice`. `make layout-png` renders `doc/plots/segcal_latch_layout.png` with `layout/render_png.py`. None of the built files is committed.

The cell is 100.0 um wide and 86.3 um tall (8627.5 um2, the figure segcal_latch.area_um2 of the LVS check). The latch axis is x = 0, node p and the inp side lie to the left, and the script draws each side with the same code and a sign, so every device and every wire of one side has its mirror image on the other. The only exceptions are the two places where a pair of nets must cross the axis, which are described below.

## Floorplan

| Region, from the bottom | y (um) | Contents |
|---|---|---|
| Input quad | -20.9 to 0 | XM1 and XM2 as a cross-quad of four 5 um halves (XM1 at top left and bottom right, XM2 at top right and bottom left), one shorted dummy at each row end, the tail XMT (two fingers of 1 um) below on the axis, inp and inn on Metal2 risers at x = 3.6 and -3.6 |
| Core row | 0 to 12.9 | the cross-coupled pair and its pull-ups (XM3/XM5, XM4/XM6) next to the axis, then outward on each side the precharge devices, the two output inverters, one NAND of the SR latch and one half of each clock inverter (XMC1 at 12.9 um, XMC2 at 14.3 um) |
| Bank drivers | 12.9 to 22.0 | six slices a side, bit 5 nearest the axis and bit 0 outermost, each with the two inverters, the NAND of the bit and clkb, and the bottom-plate switches XMS and XMR (two fingers for bit 4, four for bit 5) |
| Bit channel | 22.0 to 27.0 | one Metal3 track a bit on each side (bit 0 at y = 23.2, bits 1 to 5 from 24.4 to 26.8) that carries fp0..fp5 and fn0..fn5 from the slices to the Metal4 lines of the array |
| Capacitor arrays | 26.7 to 65.4 | one array a side on a 3.3 um pitch, 8 columns by 10 rows inside a ring of 40 dummy units |

In each array, C0 fills the 4 by 4 slots next to the axis at the top. Bit 5 takes the outer four columns in rows 0 to 7 and bit 3 rows 8 and 9 of those columns. Bit 4 takes the inner four columns in rows 2 to 5, bit 2 rows 0 and 1 of columns 2 and 3, bit 1 column 1 and bit 0 the slot above the tap. The slot nearest the axis in row 0 holds no unit. It is the tap, where the internal node's Metal4 riser meets a short Metal5 piece and a TopVia1 under the row 0 strap.

The top plates are joined by one TopMetal1 strap on each row, 1.64 um wide, and a bar over column 4. Only the straps of rows 7 and 8 enter C0, because C0's plate sits a quarter pitch off the rows and a shorter overlap leaves a sliver under TM1.a. Each unit's bottom plate drops by Via4 onto a 0.2 um Metal4 line of its bit, which runs under its column, inside the shadow of the 2.35 um Metal5 plates, down to the bit channel. The plates screen the lines from the straps. Bits 4 and 5 use the line 0.35 um on the axis side of the column centre, the others the line 0.35 um on the outer side, and in column 0 the bit 0 line keeps to the outer edge at 0.92 um. The dummy units have both plates on vss, through a Metal5 and a TopMetal1 ring that are joined by TopVia1 between the units, and the ring reaches the vss rail of the bank drivers by a Metal4 line at x = -1.7 and 1.7. C0's bottom plate is strapped to the ring in Metal5.

## Routing

Every Metal3 track of the core row carries one net on the left and its mirror on the right, or a clock net across the whole row. From the bottom the tracks are clk, clkb, clkd, p and n, outp and outn (the drains), outn and outp (the gates of the other side), bufap and bufan, setp and setn, hit and hitb (the NAND outputs), hitb and hit (the NAND inputs). The outputs and the lines of the SR latch change sides at the axis through a crossover: two Metal4 risers at 0.4 um either side of the axis and a 1.8 um Metal5 bridge of outp (and of hit) on the upper track. The bridge is the only unmirrored piece of the row, and no clock line passes near it. clkb rises to the bank drivers in Metal4 at x = -13.6 and 13.6. clkd falls in Metal4 on the axis to the tail, whose gate has a contact at each end, joined in Metal3 at y = -19.6.

In the quad, the nets that cross the axis lie on both sides of the pair that does not. At the top inp runs above the p and n track and inn below it, at the bottom n runs above the inp and inn track and p below it. The inn riser is drawn on past p at both ends, and two short Metal2 stubs continue the inn gate contact and the n drain, so that each riser and contact meets the same tracks as its mirror. Nodes p and n leave the quad on Metal2 risers at x = -5.0 and 5.0 and rise in Metal4 through the core row and the bank drivers, step inwards by 1.2 um over the vss rail of the slices, and continue to the tap.

Every mirror pair of couplings in the extraction agrees within 0.07 fF. The note on the off-centre trip lists the couplings before and after.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal2 | risers beside the quad |
| clk | Metal3 | clk track of the core row, left of the axis |
| hit | Metal3 | hit track of the core row |
| trimp0..trimp5, trimn0..trimn5 | Metal3 | input track of each slice |
| vdd | Metal1 | shared rail of the core row and the bank drivers, left end |
| vss | Metal1 | rail under the core row, left end; the three vss rails are joined by Metal2 at both cell edges |

## Results

`signoff run signoff/latch.toml --only drc,lvs,pex,faults -j 1` was run on 2026-12-23 on the netlist in which XM7 and XM8 are 4 um wide. It printed:

```
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 12 s
PASS  faults       1 of 1 items passed, 2 s
```

LVS matched 279 devices and 18 ports. XM7 and XM8 are drawn as two fingers of 2 um each, and XMC1 and XMC2 as two mirrored halves, which LVS merges. The faults check caught the planted fault `tests/faults/latch_unit_open.patch` (one unit of bit 5 on node p whose bottom plate misses its bit line) by LVS, with the clean layout passing.

The extraction (`make pex`, 2026-12-23) holds 438.9 fF of wiring capacitance in all (the figure segcal_latch.wiring_fF). Node p carries 43.9 fF and node n 43.9 fF, of which 17.7 fF goes to the bottom plates (0.25 to 0.30 fF a unit for bits 1 to 5, 0.38 fF for bit 0), 14.6 fF to vss and 2.9 fF to the node's own output. The first drawing had 52.4 fF and 52.9 fF. clkb carries 53.1 fF and clkd 22.5 fF, more than before, because both now run the whole core row.

The latch bench on the extraction (`signoff sim signoff/latch.toml latch --corner tt --samples 0 -j 2 --out build/layout2/latch_tt`, and the same with `--corner ss`, 2026-12-23) gave:

| run | offset0_mv | step_p_mv | step_n_mv | delay_ns | power_uw |
|---|---|---|---|---|---|
| tt, 0 C | 0.04 | 0.60 | 0.60 | 2.5 | 120 |
| tt, 85 C | 0.08 | 0.60 | 0.64 | 2.7 | 120 |
| ss, 0 C | 0.04 | 0.52 | 0.52 | 3.9 | 101 |
| ss, 85 C | 0.08 | 0.56 | 0.56 | 4.2 | 100 |

The whole configuration, `signoff run signoff/latch.toml -j 2` (2026-12-23), ran the latch bench at the three corners and at 0 and 85 C on the extraction and ended with SIGNOFF PASS:

```
PASS  lock         1 of 1 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 62 s
PASS  spec         2 of 2 items passed, 177 s
PASS  faults       1 of 1 items passed, 2 s
SIGNOFF PASS latch: 6 passed; not applicable: lef, rebuilt, goals
```

The row trim_step was met with 0.64 mV at worst (tt, 85 C), the six values lying from 0.52 to 0.64 mV. At ff the bench gave an offset of 0.04 mV (0 C) and 0.08 mV (85 C), steps of 0.60 and 0.64 mV on both sides, 1.7 and 1.9 ns and 139 and 141 uW. The tt and ss figures were the same as in the table above.

The extracted latch draws about 35 uW more than the schematic (85 uW at tt), mostly for the wiring of p, n and the clock lines, which swing rail to rail every cycle. Its steps are a quarter smaller than the schematic's, for the reason given in the note on the load of the floating bottom plates.

## Problems met while drawing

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
