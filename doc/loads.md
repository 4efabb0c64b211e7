# puctra_loads

The load capacitors of the resonator: `puctra_load_sizes` gives four units of sky130_fd_pr__cap_mim_m3_1, 15.66 um square and 499.9 fF each by the kit's formula, on each of outp, outn, b_p and b_n. The ports are `vss outp outn b_p b_n`. Every bottom plate is on vss and every top plate on its node. Pair A is outp with outn, pair B is b_p with b_n.

## Layout

layout/puctra_loads.tcl draws the cell from `puctra_load_sizes`. The placers it uses are in layout/mim.tcl, and the vss strap is `supply_strap` of layout/draw.tcl.

- `mim_grid_plan` places the units. It is plain Tcl, so tests/loads.test runs it in tclsh for 2, 4 and 8 units a node. Each row of the lower half shifts the node cycle by half the nodes, and each place of the upper half takes the node of its point reflection, so every node is closed under point reflection and its centroid is the grid's centre. The node list reads outp b_p b_n outn, which makes outn the mirror image of outp and b_n that of b_p. Four units a node give, top row first, inside a ring of 20 dummies:

  ```
  outn  b_n   b_p   outp
  b_p   outp  outn  b_n
  b_n   outn  outp  b_p
  outp  b_p   b_n   outn
  ```

- The kit's generator draws one unit, 17.52 by 16.06 um with its bottom contact right of the plate, and `mim_array` places it at a pitch of 18.72 by 17.26 um, 1.2 um apart both ways. The grid is 6 by 6 places, 112.32 by 103.56 um. The units right of the centre line are mirrored, so the array is its own mirror image. A dummy's top plate is tied to its own bottom contact in metal4.
- A metal3 sheet under the whole cell joins the bottom plates. Straps of metal3 and metal4 ring it and cross it between the grid and the buses.
- Each unit leaves downwards on a metal5 track over its column to its node's metal4 bus below the grid. The track of active row r takes slot r of the column, and via4 lands on a metal4 tab below the plate, since Magic cannot stack via4 on the MiM contact. Every bus spans all tracks, every track runs down to the last bus, and the buses lie in the order of the node list between two vss straps, so pair A's buses sit at both ends of the stack and pair B's between them.
- The cell is 118.32 by 124.76 um, 14,762 um2, the figure puctra_loads.area_um2 of signoff. Every node's centroid is at 0, 0 um from the grid's centre.
- vss is labelled on the ring's left side and each node on the left end of its bus, in metal4.

The array has no tap. Magic extracts the substrate under it as a net of its own, which signoff names untied_substrate and ties to ground through 1 mOhm in the extracted netlist. LVS matches 16 devices and the 5 ports, with no dummy in the schematic, since signoff drops the 20 dummies as shorted devices. DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass in `signoff run -j 3 signoff/resonator.toml --only drc,lvs,pex`, and also with 2 and 8 units a node.

## Capacitance after extraction

`puctra loads`, run by `make checks`, measures each node of build/extracted/puctra_loads.spice by an AC run at 1 MHz with that node driven and every other port on ground, and holds it within 2% of the kit's formula for its units plus its wiring worked out by hand. The generator writes its drawn metal by net beside the GDS, build/gds/puctra_loads.wiring.tcl, and the hand calculation takes overlap, fringe and sidewall from the nominal values of the extraction section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, as tool/loads.tcl describes.

| node | extracted fF | formula fF | wiring by hand fF | netlist wiring fF | error |
| --- | --- | --- | --- | --- | --- |
| outp | 2232.25 | 1999.65 | 224.88 | 232.60 | +0.35% |
| outn | 2231.89 | 1999.65 | 224.51 | 232.24 | +0.35% |
| b_p | 2231.74 | 1999.65 | 224.41 | 232.09 | +0.35% |
| b_n | 2231.74 | 1999.65 | 224.41 | 232.09 | +0.35% |

The p over n ratio is 1.0002 on pair A and 1.0000 on pair B.

By hand, outp's 4 units hold 4 x 2 fF/um2 x (15.66 + 0.15)^2 um2 = 1999.65 fF. Its five wiring capacitors in the netlist add 143.22 fF to vss, 3.12 fF to the substrate, 27.36 fF to outn, 21.40 fF to b_p and 37.50 fF to b_n, which makes 2232.25 fF, the measured figure. The hand calculation of the wiring finds 139.44, 27.06, 20.68 and 37.80 fF for the same couplings.

About 24 fF of each unit's wiring is its own top plate: Magic counts the metal4 over the capacitor against the metal3 of the bottom plate besides the MiM model, because its tech file puts the MiM layers on a plane of their own. The capacitor's top plate lies between those two metals, so in silicon this part is likely smaller, and the extracted nodes may be up to about 5% heavier than the chip's. The hand calculation counts it, since it is held to the netlist that the other checks simulate.

Each node couples 86 to 90 fF to the other three nodes, mostly where its tracks cross their plates and run beside their tracks: 27 fF between the nodes of pair A, 31 fF between those of pair B, and 21 to 38 fF across the pairs. The block's prediction does not count these yet.
