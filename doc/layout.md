# Layout

Every cell that the resonator places is drawn by a Magic Tcl generator in layout/ from the build's sizes, and each is signed off as a cell of its own before the top cell puctra_resonator is assembled. The kit's device generators draw each transistor and MiM unit, and placement, rings and routing are ours. Each generator reads as its cell's placement plan, and the shared procs below do the drawing.

| file | what it holds |
| --- | --- |
| layout/cell.tcl | the start of every generator, the build's sizes, unit counts, dummy ends, row placement and the writing of the GDS |
| layout/patterns.tcl | orders of units, plain Tcl: common centroid, dummies at both ends, flanks and turned fingers |
| layout/rows.tcl | rows of unit devices: gate bands, series stacks, ladders and fingers |
| layout/routing.tcl | channels, metal2 tracks, metal3 spines, tap rings and strips, and port labels |
| layout/draw.tcl | the 5 nm grid, vias, tap lines and rings, labels and supply straps |
| layout/mim.tcl | the grid plan of MiM units, the array and its node routes |
| layout/picture.py | the pictures of this note, KLayout Python run by `make pictures` |

`make gds` runs each generator with the sizes and the GDS of the build folder it is given. Magic exits 0 when a generator stops on an error, so the rule deletes the old GDS first and fails when no new one appears.

## Patterns

`centroid_row` takes label and count pairs. It spreads half of each count along a half row, each unit at the place nearest its share, and mirrors that half, so every label with an even count has its centroid on the row's middle. Where two labels tie, the one placed last goes again, so equal counts pair up as A B B A. An odd unit of each label sits in the middle. A count of zero, a count that is not a whole number, a label given twice and a list that is not label and count pairs all fail. tests/patterns.test holds 2 + 2, 8 + 8, 4 against 8 in both orders and those failures.

| cell | row | units | order |
| --- | --- | --- | --- |
| puctra_ota | bias mirrors | reference R 8, tail T 8, flanks of vcasp_feed C 5, vbp_feed V 6 and the CMFB tails a and b 2 each | baVVVCC RTTRRTTRRTTRRTTR CCCVVVab |
| puctra_ota | CM control | sides A and B 11 each, the CMFB diode D 4 on the flanks | DD ABBAABBAABABBAABBAABBA DD |
| puctra_ota | sinks | sides A and B 10 each | ABBAABBAABBAABBAABBA |
| puctra_ota | input pair | 2 a side, dummies d | d ABBA d |
| puctra_gq | tails | diode D 4, tail_in I 1, tail_damp T 1 | DDITDD |
| puctra_gq | input and damping pairs | 1 a side, dummies d | d AB d |
| puctra_bias | NMOS mirror | diode D 8, mirror M 4, dummies d | d DMDDMDDMDDMD d |
| puctra_bias | PMOS head | pdiode H 4, ref_a A 8, ref_b B 8, ref_gq G 4, dummies d | d ABHGABBAHGABBAGHABBAGHBA d |

A dummy at the end of a finger row has its gate, source and drain on the rail, and LVS drops it. A dummy at the end of a gate band gets a gate column of its own on the rail, because a unit on the band would keep the band's gate and LVS would count it. It therefore stands one item gap off the band, 1.26 um from the nearest unit where the band's units stand 0.28 um apart.

## Cells

### puctra_ota

The OTA keeps its floorplan (doc/ota.md): three NMOS rows in a closed p+ ring with a p+ strip between the bias and sink rows, and one PMOS row in an n-well inside a closed n+ ring. The cascodes stand right above the input pair, so each folding node is one short track.

![puctra_ota](layout_puctra_ota.png)

### puctra_gq

One NMOS row holds the input pair, the band of the diode and both tails, and the damping pair, in a closed p+ ring on vss. Each device of a pair stands on a gate column of its own, the two in the same orientation, with a dummy on vss at each end. The PMOS sources sit in an n-well inside a closed n+ ring on vdd above it.

![puctra_gq](layout_puctra_gq.png)

### puctra_bias

The NMOS row mirrors ibias into pbias, the diode against its mirror on one gate band. The PMOS row mirrors pbias into the references of both OTAs and of puctra_gq, the head against its three outputs on one gate band. Each row has a dummy at both ends and its own closed ring, p+ on vss and n+ on vdd in the n-well.

![puctra_bias](layout_puctra_bias.png)

### puctra_loads

`puctra views` writes puctra_loads as a cell of its own, with ports vss, outp, outn, b_p and b_n, and puctra_resonator places it as Xloads in place of the 16 loose units. Its four units on each node are sky130_fd_pr__cap_mim_m3_1 of 15.66 um square, 499.9 fF each by the kit's formula. Every bottom plate is on vss and every top plate on its node.

`mim_grid_plan` places the units. Each row of the lower half shifts the node cycle by half the nodes, and each place of the upper half takes the node of its point reflection about the grid's centre. Every node is therefore closed under point reflection, so the two nodes of each pair share the grid's centre as their centroid. The node list reads outp b_p b_n outn, which makes outn the mirror image of outp and b_n that of b_p. A ring of 20 dummy units with both plates on vss surrounds the 16. Top row first, the active units are

```
outn  b_n   b_p   outp
b_p   outp  outn  b_n
b_n   outn  outp  b_p
outp  b_p   b_n   outn
```

- The kit's generator draws a unit of 17.52 by 16.06 um with its bottom contact right of the plate. The pitch is 18.72 um across and 17.26 um up, 1.2 um between units both ways.
- The grid is 6 by 6 places, 112.32 by 103.56 um. The units right of the centre line are mirrored, so the array is its own mirror image.
- Every node's centroid is at 0, 0 um from the grid's centre.
- A metal3 sheet under the whole cell joins the bottom plates, and straps of metal3 and metal4 ring it and cross it between the grid and the buses. A dummy's top plate is tied to its own bottom contact on metal4.
- Each unit leaves downwards on a metal5 track over its column to its node's metal4 bus below the grid. Via4 lands on a metal4 tab below the plate, since Magic does not stack via4 on the MiM contact. Pair A's buses sit at both ends of the bus stack and pair B's between them.
- Each node leaves the cell on a metal5 stub past the ends of the buses, pair A left of them and pair B right, and its port is labelled where the stub meets the cell's lower edge. Every stub crosses every bus and every bus reaches the outermost stubs, so each node keeps the same metal.

The array has no tap. Magic extracts the substrate under it as a net of its own, which signoff ties to ground in the extracted netlist, and LVS matches the 16 units with the 20 dummies dropped as shorted devices.

![puctra_loads](layout_puctra_loads.png)

### puctra_resonator

The top cell places the four signed-off cells and draws only the wiring between them. layout/puctra_resonator.tcl is its plan and layout/assembly.tcl holds the placing, channel and supply procs. Every cell generator writes its ports and ring outlines beside its GDS (CELL.ports.tcl), and the top cell reaches the cells through that record. Magic reads the cells readonly, so the GDS it writes copies the very cells that signoff passed. Its floorplan went to a fresh reviewer before it was drawn, and doc/design_review.rst records the findings and what changed after them.

- OTA1 stands at the top in its drawn orientation and OTA2 below it, mirrored about the horizontal centre line. Both turn their vss rings and input faces to the middle and their outputs to the outer edges.
- puctra_bias and puctra_gq sit side by side in the middle, both upside down so that both vss rings lie on top. puctra_gq's outputs then face OTA2's inputs, which are node pair A too.
- puctra_loads stands right of the column, turned a quarter clockwise and centred on the centre line. Its generator brings each node out on a metal5 stub at the end of the bus stack, pair A at the upper end and pair B at the lower.
- Four horizontal channels hold metal4 tracks, one above OTA1, one below OTA2 and one on each side of the middle cells. A metal3 stub continues each port's spine to its track. OTA2's outputs cross in the bottom channel, b_n from OTA2's outp, as in the schematic.
- Each node has a metal3 trunk right of the column, pair A's nearest and pair B's further out, 2.5 um apart. A metal5 bar joins each trunk to the array's stub. Pair A's trunks run up to the top edge, where outp and outn are labelled, and pair B's down to the bottom edge, where b_p and b_n are named for the benches' probes.
- ref_a and ref_gq cross from the lower middle channel to the upper one on metal3 in the gap between the middle cells, and vcm on metal3 left of the column. ibias, vcm, inp and inn are labelled at the left edge on metal4.
- vss and vdd come down metal2 straps at the left edge and reach each ring's left side on metal1. puctra_gq takes both from puctra_bias across the gap, and the array's vss ring from a metal2 strap along the bottom edge.

Each channel lists its levels from the face it serves, with a free level between the two nodes of a pair and another before the bias nets. A differential signal sees the coupling between p and n twice, and a free level halves it. inp and inn keep to the far side of the upper channel, away from node pair B.

| channel | face | levels from the face |
| --- | --- | --- |
| top | OTA1's outputs | outp, free, outn |
| upper middle | OTA1's inputs | b_p, free, b_n, free, ref_a and ref_gq, vcm, ibias, inn, inp |
| lower middle | OTA2's inputs | outp, free, outn, free, vcm and ref_b, ref_a, ref_gq, pbias |
| bottom | OTA2's outputs | b_n, free, b_p |

The generator adds up the wire it draws for each node in the top cell. `make gds` at e434ed8 prints 161.24 um on outp and 162.58 um on outn, and 161.54 um on b_p and 159.68 um on b_n, so the two nodes of each pair differ by 0.8% and 1.2%.

![puctra_resonator](layout_puctra_resonator.png)

## Rings and ports

Every cell drawn through layout/routing.tcl puts its NMOS devices in a closed ring of p+ tap on vss and its PMOS devices in an n-well inside a closed ring of n+ tap on vdd. A ring is 0.41 um of tap, contacted through li to metal1 along each side, and it stands 0.4 um clear of the rows. vss is the only net that taps the substrate. Every port is labelled on metal in the cell's top, the supplies on their rings and the signals at the ends of their metal3 spines. puctra_loads labels vss on metal4 and its nodes on metal5. puctra_resonator labels its supplies on their metal2 straps, ibias, vcm, inp and inn on metal4 and outp and outn on metal3.

## Areas and wiring

`signoff run -j 6 signoff/resonator.toml --only drc,lvs,pex,lef` at e434ed8 passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex on all five cells, and lef on puctra_resonator. The sizes of the placed cells are their own outlines and the top cell's is its LEF's.

| cell | size, um | area_um2 | wiring_fF | LVS |
| --- | --- | --- | --- | --- |
| puctra_ota | 61.33 by 37.70 | 2329.3 | 260.75 | 40 devices, 8 ports |
| puctra_gq | 19.37 by 19.10 | 377.19 | 45.108 | 9 devices, 8 ports |
| puctra_bias | 23.61 by 18.78 | 446.35 | 64.959 | 6 devices, 7 ports |
| puctra_loads | 118.32 by 124.76 | 14762 | 1006.1 | 16 devices, 5 ports |
| puctra_resonator | 203.30 by 118.72 | 24136 | 1519.1 | 111 devices, 8 ports |

The block covers 24,136 um2 against the stretch row's 30,000 um2. The five placed cells take 20,244 um2 of it and the straps and channels the rest. The load array takes most of it, since its dummy ring holds 20 of its 36 places. puctra_loads' wiring grew by 29.1 fF with its edge stubs, and puctra_ota's, puctra_gq's and puctra_bias's did not move from b409ee3.

### puctra_ota before and after

The OTA was redrawn through the shared procs. Its bias and sink rows now take their orders from `centroid_row`, which changes only the CM control row, the one with an odd count a side. At bdf9aaf and at b409ee3 the cell is 61.33 by 37.70 um and 2329.3 um2. Its wiring moves from 260.66 fF to 260.75 fF. The folding nodes do not move: `puctra pole` on the extracted cell gives Cn1 of 14.85 fF with 5.39 fF of wiring at both commits, and the wiring capacitors on fold_a and fold_b in the extracted netlist add to 5.39 fF and 5.70 fF at both.

## Load capacitance after extraction

`puctra loads`, run by `make checks`, measures each node of the extracted puctra_loads by an AC run at 1 MHz with that node driven and every other port on ground. It holds each node within 2% of the kit's formula for its units plus its wiring by hand, and prints the ratio of the p and n node of each pair. The generator writes its drawn metal by net beside the GDS, and the hand calculation takes overlap, fringe and sidewall capacitance from the nominal values of the extraction section of the kit's Magic tech file, as tool/loads.tcl describes.

| node | extracted fF | formula fF | wiring by hand fF | wiring in the netlist fF | error |
| --- | --- | --- | --- | --- | --- |
| outp | 2242.33 | 1999.65 | 234.53 | 242.69 | +0.36% |
| outn | 2242.48 | 1999.65 | 234.72 | 242.83 | +0.36% |
| b_p | 2241.83 | 1999.65 | 234.08 | 242.18 | +0.36% |
| b_n | 2241.42 | 1999.65 | 233.61 | 241.77 | +0.37% |

The p over n ratio is 0.9999 on pair A and 1.0002 on pair B. These figures come from `make checks` at e434ed8. The edge stubs added about 10 fF to each node.

By hand, outp's four units hold 4 x 2 fF/um2 x (15.66 + 0.15)^2 um2 = 1999.65 fF. Its wiring capacitors in the extracted netlist add 148.04 fF to vss, 3.27 fF to the substrate, 30.23 fF to outn, 22.85 fF to b_p and 38.30 fF to b_n, which makes the measured 2242.33 fF.

- About 24 fF of each unit's wiring is its own top plate. Magic counts the metal4 over the capacitor against the metal3 of the bottom plate besides the MiM model, because its tech file puts the MiM layers on a plane of their own. In silicon the capacitor's top plate lies between those metals, so the extracted nodes are likely heavier than the chip's by up to about 5%. The hand calculation counts it, since signoff simulates this netlist.
- Each node couples 91 fF to 95 fF to the other three nodes, mostly where its tracks cross their plates. The block's prediction does not count these couplings, and its load nodes hold no wiring. doc/resonator.md gives what this wiring and the top cell's do to the extracted block.

## Open points

- The input and damping pairs of puctra_gq have one device a side in the sizes, so each pair is drawn dummy A B dummy, not A B B A, and its two devices stand one column apart. A common centroid needs each device in two units. Two units in parallel would be under the least width of 0.42 um, two at twice the length would load node pair A with about four times the damping pair's gate, near the 2% of Cnode that the sizer allows it, and two halves in series would need the tool to size and write series pairs. The tool does none of these yet.
- The dummies at the ends of a gate band stand 1.26 um off the band, as above.
- The load array's wiring and its couplings between nodes are not yet in the block's prediction.
