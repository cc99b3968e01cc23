# Trim step on the drawn latch follows the load of the floating bottom plate

**Seen.** While the drawn latch was made symmetric, its one-unit trim step moved far more than its node capacitance did. On the extraction the latch bench gave, at the latch input, steps from 0.48 to 0.88 mV for layouts whose nodes p and n all carried 43.6 to 43.9 fF of wiring. The schematic gives 0.80 mV (step_p) and 0.76 mV (step_n) at tt and 0.72 and 0.68 mV at ss. The layout of that time gave 0.60 mV at tt and 0.52 to 0.56 mV at ss (runs in the note on the off-centre trip).

**Cause.** A bit that is off lets its bottom plate float through the evaluation. The unit then loads its node only through the plate's own capacitance to fixed nets (C_f), as C_u C_f / (C_u + C_f). On the schematic, C_f is the two switch junctions, about 0.2 fF, so an off unit of 2.2 fF nearly vanishes and a unit that is switched on adds almost all of its capacitance. Every femtofarad of wiring from the plate to a fixed net shrinks that difference, and the plate of bit 0 is the one whose wire is large against its single unit. Two further couplings act on the floating plate. The NAND output pre rises at every evaluation while the bit is off and lifts the plate, and through it the node, which also shrinks the step. A coupling to another floating plate acts the other way, because grounding one plate stiffens its neighbour, whose units then load the node more.

This was shown by rerunning the bench's run folders by hand with single couplings of the bit 0 plates (fp0 and its mirror fn0) removed from the extracted netlist:

| Layout | Run | As extracted | Coupling removed | Without it |
|---|---|---|---|---|
| bit 0 slice nearest the axis, f track beside pre | ss, 0 C | 0.52, 0.48 mV | fp0 to prep0, 0.89 fF | 0.68, 0.64 mV |
| bit 0 slice outermost, f track beside trimb and on | tt, 0 C | 0.52, 0.48 mV | fp0 to vss, vdd, onp0, trimbp0 and trimp0, 4.2 fF | 0.88, 0.80 mV |
| the same | tt, 0 C | 0.52, 0.48 mV | every coupling of fp0 | 0.64, 0.60 mV |

The figures are step_p and step_n.

**Fix.** The first answer, in the layout, was to give the plate of bit 0 as little load as the floorplan of that time allowed: its slice outermost, free tracks beside its f track, and its line at the outer edge of column 0. That left 3.5 fF to fixed nets on fp0 and about 4 fF on every other plate net, and the bank stopped being binary, as the note on the binary weights of the drawn banks describes. The switches of every bit now sit under the array at the end of the line of their bit, and the plates of a bit are joined in Metal5 with one short line to the switches. On the extraction of 2026-12-23 (`signoff extract signoff/latch.toml segcal_latch`), fp0 carries 1.10 fF to fixed nets (0.76 fF to vss, 0.22 fF to vdd, 0.12 fF to the gate lines) and 0.22 fF to other plates, and pre of bit 0 no longer runs beside its plate (0.04 fF).

**Still open.** The step on the extraction stays smaller than on the schematic. The schematic carries no wire load on the bottom-plate nodes (fp0 to fp5, fn0 to fn5), so its steps and ranges come out larger than those of the drawn latch.
