# Trim step on the drawn latch follows the load of the floating bottom plate

**Seen.** While the drawn latch was made symmetric, its one-unit trim step moved far more than its node capacitance did. On the extraction the latch bench gave, at the latch input, steps from 0.48 to 0.88 mV for layouts whose nodes p and n all carried 43.6 to 43.9 fF of wiring. The schematic gives 0.80 mV (step_p) and 0.76 mV (step_n) at tt and 0.72 and 0.68 mV at ss. The layout that is drawn now gives 0.60 mV at tt and 0.52 to 0.56 mV at ss (runs in the note on the off-centre trip).

**Cause.** A bit that is off lets its bottom plate float through the evaluation. The unit then loads its node only through the plate's own capacitance to fixed nets (C_f), as C_u C_f / (C_u + C_f). On the schematic, C_f is the two switch junctions, about 0.2 fF, so an off unit of 2.2 fF nearly vanishes and a unit that is switched on adds almost all of its capacitance. Every femtofarad of wiring from the plate to a fixed net shrinks that difference, and the plate of bit 0 is the one whose wire is large against its single unit. Two further couplings act on the floating plate. The NAND output pre rises at every evaluation while the bit is off and lifts the plate, and through it the node, which also shrinks the step. A coupling to another floating plate acts the other way, because grounding one plate stiffens its neighbour, whose units then load the node more.

This was shown by rerunning the bench's run folders by hand with single couplings of the bit 0 plates (fp0 and its mirror fn0) removed from the extracted netlist:

| Layout | Run | As extracted | Coupling removed | Without it |
|---|---|---|---|---|
| bit 0 slice nearest the axis, f track beside pre | ss, 0 C | 0.52, 0.48 mV | fp0 to prep0, 0.89 fF | 0.68, 0.64 mV |
| bit 0 slice outermost, f track beside trimb and on | tt, 0 C | 0.52, 0.48 mV | fp0 to vss, vdd, onp0, trimbp0 and trimp0, 4.2 fF | 0.88, 0.80 mV |
| the same | tt, 0 C | 0.52, 0.48 mV | every coupling of fp0 | 0.64, 0.60 mV |

The figures are step_p and step_n.

**Fix in the layout.** The bit 0 plate was given as little load as the floorplan allows. The bank driver slices run from bit 5 at the axis to bit 0 outside, so that the internal node's riser passes only the slice of bit 5. In each slice the f track has a free track on either side, away from pre, trimb and on. The bit 0 track in the bit channel keeps a free track to that of bit 1, and the bit 0 line keeps to the outer edge of column 0, away from the bit 4 line. The plate of bit 0 now has 3.5 fF to fixed nets (2.51 fF to vss, 0.67 fF to onp0, 0.19 fF to vdd, 0.15 fF to trimbp0), 1.40 fF to fp1, 1.15 fF to fp4 and 0.38 fF to prep0.

**Still open.** The step on the extraction stays smaller than on the schematic, by a quarter at tt. The step row (at most 0.9 mV) is met with margin, but the full-bank range of each side shrinks with the node's extra 44 fF and with the plates' loads. The schematic carries no wire load on the bottom-plate nodes (fp0 to fp5, fn0 to fn5), so its steps and ranges come out larger than those of the drawn latch.
