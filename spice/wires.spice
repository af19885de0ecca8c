* ============================================================================
* wires.spice  estimated wire loads and well junctions
* ============================================================================
* Estimates until the column is drawn and extracted. Wire capacitance is
* lumped to VSS; met1 at about 0.12 fF/um with fringe, met2/met3 straps less.
* Junction diodes use the kit's parasitic diode models, area in um2.

* ---- bit lines of one schematic column
* The macro takes the extracted column, whose bit-line wiring is in its own
* netlist. The access bench's fifteen load columns stay schematic and keep
* this estimate: eight cells at a 2.8 um pitch and runs to the sense
* amplifier and write driver, about 35 um of met1 each.
.subckt colwire BL0 BLB0 BL1 BLB1 VSS
cbl0   BL0  VSS 5f
cblb0  BLB0 VSS 5f
cbl1   BL1  VSS 5f
cblb1  BLB1 VSS 5f
.ends colwire

* ---- one word line across 16 columns
* 16 cells at a 4.5 um pitch, poly strapped by met1 every column: about
* 75 um of met1, split in two so the far end lags the near one.
.subckt wlwire NEAR FAR VSS
cnear  NEAR VSS 4.5f
rwl    NEAR FAR 60
cfar   FAR  VSS 4.5f
.ends wlwire

* ---- control line along the 16 columns (PRE_N, SAE, DEN, data select)
.subckt ctlwire NEAR FAR VSS
cnear  NEAR VSS 6f
rctl   NEAR FAR 40
cfar   FAR  VSS 6f
.ends ctlwire

* ---- well junctions of the array and periphery
* Upper domain: isolated p-well on VMID inside one deep n-well on VSTK.
* About 128 cells of 3 um2 each plus U-domain periphery: 600 um2 of p-well,
* 700 um2 of deep n-well. Lower domain: PMOS n-wells on VMID, 250 um2.
* The p-well junction uses the kit's p-well card with its series resistance
* at zero, as the kit's own ESD wrappers set it. The p-well to deep n-well
* card (pw2dn) keeps a series resistance of about 1e-12 ohm, which injects
* microamps into a floating anode in a transient. The combined models have
* no n-well to substrate card, so the lower n-well uses the substrate to
* deep n-well card.
.subckt wells VSTK VMID VSS
xpwdn  VMID VSTK sky130_fd_pr__diode_pw2nd_05v5 area=600 perim=140 rs_int=0
xdnsub VSS  VSTK sky130_fd_pr__model__parasitic__diode_ps2dn area=700 perim=150
xnwsub VSS  VMID sky130_fd_pr__model__parasitic__diode_ps2dn area=250 perim=200
.ends wells

* ---- well junctions of CMID's upper half
* MNHI sits in an isolated p-well on VMID inside its own deep n-well on VSTK:
* ten 20/10 gates with their diffusion and a tap ring, about 2700 um2 of
* p-well, 3200 um2 of deep n-well. Cards as in wells above.
.subckt cmidwells VSTK VMID VSS
xpwdn  VMID VSTK sky130_fd_pr__diode_pw2nd_05v5 area=2700 perim=280 rs_int=0
xdnsub VSS  VSTK sky130_fd_pr__model__parasitic__diode_ps2dn area=3200 perim=300
.ends cmidwells
