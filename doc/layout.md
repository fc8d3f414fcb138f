# Layout of step_attenuator

`layout/step_attenuator.tcl` draws the block from the sizing's params file, the drawn stages and the decoder row. Nothing in it is placed by hand, so a new sizing redraws the block with `make layout`. The figures below are of the build of the sizing in `doc/sizing.md`: a spiral of two turns, w 8 um, s 2.1 um and d 75 um, and the stages in the line order 2, 8, 4, 1, 16 dB.

## Floor plan

From rf_in to rf_out the block holds a port spiral, its feeds, a column, the five stages in the tool's line order, a second column, the second spiral's feeds and the second spiral. The stages abut at their trunks, so the RF path between two stages is the stages' own TopMetal1 and no wire is added there. The stages' trunks are lined up at one height and their bottoms fall where they may, since the stages differ in height.

| Part | Width (um) | Contents |
| --- | --- | --- |
| port spiral | 171.2 | inductor_in, its IND marker (the outer turn plus 30 um) |
| feeds | 8, then 5 clear | rf_in's TopMetal2 feed down to the bottom edge, and the spiral's other lead up to the trunk |
| column | 16 | a ground pin on the plane, the bleed resistor and the decoder's vss riser |
| stages | 369.28 | the five stages in the tool's line order |
| column | 16, then 3 clear | a ground pin on the plane; over it the trunk's 6 um drop to the second spiral, 5 um clear, and rf_out's 8 um TopMetal2 feed up to the top edge, which ends at the marker |
| port spiral | 171.2 | inductor_out, as on the rf_in side |

The block is 759.68 um by 175.65 um, 133,438 um2 (the datasheet, section Area and fill). In general it is 4A + w + 40 um plus the stage row wide, for a marker apothem A and a lead width w up to 8 um, and 4A + 2w + 32 um for a wider lead, whose rf_out feed then sets the right column. It is 2A tall, or taller where the spirals must be raised so that the right one's lower lead clears the plane's top (78 um) by 3 um, as in the tool's floor plan (lead_floor_um). This spiral is raised: the spirals' centres sit at 90.05 um, and the block is 4.45 um taller than the marker. The vss plane, the stages, the control lanes and the decoder row fit under that height.

Up the block sit the vss plane, the stages, the control lanes and the decoder row. The trunk is 6 um of TopMetal1, the stages' own trunk metal. Outside the spirals TopMetal2 is used only by the vss plane and the spirals' feeds. Two wide TopMetal2 lines that run side by side for more than 50 um must be 5 um apart (TM2.bR), so rf_in's feed stands 5 um from the plane and the trunk's drop 5 um from rf_out's feed. The right spiral's lower lead passes 3 um over the plane's top, but only across the column, 16 um.

## Port spirals

Each spiral is the cell port_spiral, which `tool/gomatt port-inductor -ringless` writes from the sizing's spiral and `layout/port_inductor.py` draws. It is port_inductor without its ring of substrate ties. Magic reads it from that GDS after `gds readonly true`, as it reads the kit's gates, so its octagons and markers reach the block's GDS exactly as drawn. Each spiral's marker touches the block's top edge and its outer edge, 4.45 um clear of the bottom edge, with the leads facing the stage row.

The kit's LVS deck does not take a spiral's terminals from the LA and LB texts. It sorts the two pin shapes by position, left before right and then lower before upper, so with the leads facing sideways the lower lead is always LA. The left spiral is therefore turned by 90 degrees and the right one mirrored about the diagonal, which puts LA (rf_in, line_out) at the bottom of both. This fixes where the ports can go:

| Spiral | Lower lead (LA) | Upper lead (LB) |
| --- | --- | --- |
| inductor_in | down its feed to rf_in at the bottom edge | up the same strip to the trunk, 2.1 um above rf_in's feed |
| inductor_out | left under rf_out's feed and up a 6 um drop over the column to the trunk | up its feed to rf_out at the top edge |

The feeds run outside the markers, 30 um or more from the turns, and the trunk's TopMetal1 starts 1 um outside the left marker (31 um from the turns). The vss plane lies 43 um from the left spiral's turns (the marker's 30 um, the 8 um feed and its 5 um gap) and 33 um from the right one's (the marker's 30 um and the 3 um gap). The 30 um clearance is checked by `layout/own_extracted.py`, which refuses any other shape within it.

The spiral's substrate is the PWell:block under its marker. The kit's deck joins it to the p-substrate around the marker, which the stages' and the bleed resistor's tie rings hold at vss. The ring of port_inductor is left out, so each room is the spiral's marker square, the room that the tool's floor plan gives it. The ring reaches 2.9 um outside the marker; with it each room would be 5.8 um wider and the box would still be under the 0.16 mm2 that the tool allows the block. The nearest ties are on one side of each spiral only, beyond its 30 um clearance: the bleed resistor's ring beside the left spiral and stage_16db's beside the right one. The EM table's shunt elements were solved against a ground ring.

Magic shorts a spiral's pins, so signoff takes our own netlist of the block, `build/own_extracted/step_attenuator.spice`, which `make layout` writes with `layout/own_extracted.py` against the schematic as built. Each spiral comes back as an inductor2 line between the nets its pins reach through the block's wiring, named after the schematic instance whose ports it reaches. The feeds' own resistance (about 0.1 ohm each) is lost in that netlist, because the pins on rf_in and rf_out are the ports' own nets.

## Ports

| Port | Layer | Where |
| --- | --- | --- |
| rf_in | TopMetal2 | bottom edge, the end of the left spiral's 8 um feed |
| rf_out | TopMetal2 | top edge, the end of the right spiral's 8 um feed |
| vss | TopMetal2 | a 14 um by 22 um field of the plane's top band in each column, at the two ends of the stage row |
| vdd | Metal3 | top edge, right of the decoder row |
| enable | Metal3 | top edge, over the decoder row |
| code_0 to code_4 | Metal2 | top edge, over the decoder row |

## vss plane

Every shunt arm returns through its stage's vss strap into one plane under the stage row, and the plane reaches both ground pins. Its resistance is shared by every arm on the way to the pins, so it adds straight to Z21 in code 31, where the ideal cascade has only 2.8 ohm. A first plane of Metal1 to Metal3 without cuts left code 31 at 27.0 dB at typical on the extracted block, 4.7 dB short, and shorting every vss piece of the same extracted netlist brought it back to 31.9 dB. The plane is therefore every metal from Metal1 to TopMetal2, where TopMetal1 and TopMetal2 carry most of the current. The tool carries the plane's shared resistance as vss_return_ohm, 0.04 ohm in the design, and the extracted block's state error is 0.99 dB at its worst corner, fast_cold (the datasheet).

No metal may be wider than 30 um without slits (Slt.c), so the plane is three bands of 24 um with 3 um slits between them, joined across the slits by 10 um bars at most 50 um apart, so no slit runs more than 40 um between bars (TM2.bR). Under the shorter stages, 10 um bars of Metal1 to Metal3 with 3 um slits carry the plane up to the stage's strap. The layers are joined by 3 um patches of cuts from Metal1 to TopMetal2, every 10 um along the top band under the stages and in a field under each ground pin. With a cut array over the whole plane Magic's resistance extraction of the block ran for over 15 minutes without finishing, and with the patches it takes about 12 s.

The common return inductance from each arm to the two ground pins is estimated in `doc/return_inductance.md` (`make return-inductance`). The greatest is 42.5 pH, at arm_b of stage_4db, against the 50 pH of design review case S1. The estimate uses the partial self-inductance of a flat bar as wide as the plane and leaves out mutual inductance and the slits, and Magic's extraction holds no inductance. The crossing study (doc/crossings.md, section Common return inductance) runs the sparam bench with an inductor in series with vss: at typical the state error holds with 42.5 and 70 pH and misses with 85 and 100 pH.

The ground pins sit at the two ends of the stage row rather than at the ports, because the spirals lie between them. Pins at the block's ends would add at least a room's width, 171.2 um, to every arm's return path.

## Decoder row and control lanes

The decoder row is flipped so that its outputs face down, and it sits over the stage row in the gap between the stages' control pins nearest the row's centre. Ten Metal5 lanes, 0.4 um wide on a 1 um pitch, run between the stages' top edge and the decoder. Each decoder output drops on Metal4 to its own lane, and each lane drops to its stage's pin on the pin's own layer, Metal3 for bypass and Metal2 for attenuate. The decoder stands where no stage pin lies under it, so a drop from the decoder never meets a drop to a stage. The decoder's vss rail runs on Metal3 to the rf_in-side column and down its riser into the plane, and its vdd runs on Metal3 to the right and up to the top edge. Its inputs run straight up to the top edge, which the spirals' markers set.

## Bleed resistor

The bleed resistor is the netlist writer's chain of rppd bias units (three in this sizing), drawn as a serpentine in its own ring of substrate ties in the rf_in-side column. Its line end is lifted on Metal4 to the trunk between the left spiral and the first stage (line_in) and its vss end drops on Metal2 into the plane, and its ring is tied down to the plane on Metal1. `make substrate-ties` checks its ring with the stages' rings in the block's GDS.
