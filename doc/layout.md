# Layout of step_attenuator

`layout/step_attenuator.tcl` draws the block from the sizing's params file, the drawn stages and the decoder row. Nothing in it is placed by hand, so a new sizing redraws the block with `make layout`. The figures below are from the build of the sizing in `doc/sizing.md`.

## Floor plan

From rf_in to rf_out the block holds an inductor room, a column, the five stages in the tool's line order, a second column and a second room. The stages abut at their trunks, so the RF path between two stages is the stages' own TopMetal1 and no wire is added there. The stages' trunks are lined up at one height and their bottoms fall where they may, since the stages differ in height.

| Part | Width (um) | Contents |
| --- | --- | --- |
| inductor room | 230 | a 170 um port spiral with 30 um clear on both sides, left for the port inductors; until then the TopMetal1 trunk runs straight across it to the port |
| column | 16 | a ground pin on the plane and, on the rf_in side, the bleed resistor and the decoder's vss riser |
| stages | about 350 | the five stages in the tool's line order (doc/sizing.md) |
| column | 16 | a ground pin on the plane |
| inductor room | 230 | as on the rf_in side |

In the sizing of `doc/sizing.md` the block is 862.0 um by 156.0 um, 0.134 mm2 (signoff's area figure in its last run).

Up the block sit the vss plane, the stages, the control lanes and the decoder row. The trunk is 6 um of TopMetal1, the stages' own trunk metal. TopMetal2 is used only in the vss plane, under the stage row, so the rooms stay free for the port inductors of the next issues.

## Ports

| Port | Layer | Where |
| --- | --- | --- |
| rf_in | TopMetal1 | left end of the trunk |
| rf_out | TopMetal1 | right end of the trunk |
| vss | TopMetal2 | a 14 um by 22 um field of the plane's top band in each column, at the two ends of the stage row |
| vdd | Metal3 | top edge, right of the decoder row |
| enable | Metal3 | top edge, over the decoder row |
| code_0 to code_4 | Metal2 | top edge, over the decoder row |

## vss plane

Every shunt arm returns through its stage's vss strap into one plane under the stage row, and the plane reaches both ground pins. Its resistance is shared by every arm on the way to the pins, so it adds straight to Z21 in code 31, where the ideal cascade has only 2.8 ohm. A first plane of Metal1 to Metal3 without cuts left code 31 at 27.0 dB at typical on the extracted block, 4.7 dB short, and shorting every vss piece of the same extracted netlist brought it back to 31.9 dB. The plane is therefore every metal from Metal1 to TopMetal2, where TopMetal1 and TopMetal2 carry most of the current. On that plane the shared return left by the extraction is about 0.05 ohm, which the tool carries as vss_return_ohm, and the extracted block's state error is 1.12 dB at its worst corner (signoff run).

No metal may be wider than 30 um without slits (Slt.c), so the plane is three bands of 24 um with 3 um slits between them, joined across the slits by 10 um bars about every 50 um. Under the shorter stages, 10 um bars of Metal1 to Metal3 with 3 um slits carry the plane up to the stage's strap. The layers are joined by 3 um patches of cuts from Metal1 to TopMetal2, every 10 um along the top band under the stages and in a field under each ground pin. With a cut array over the whole plane Magic's resistance extraction of the block ran for over 15 minutes without finishing, and with the patches it takes about 12 s.

The common return inductance from each arm to the two ground pins is estimated in `doc/return_inductance.md` (`make return-inductance`). The greatest is 42.9 pH, at the rf_in-side arm of the 16 dB stage, against the 50 pH of design review case S1. The estimate uses the partial self-inductance of a flat bar as wide as the plane and leaves out mutual inductance and the slits, and Magic's extraction holds no inductance, so no bench sees it. The crossing study that puts it into the block's simulation is still a pending row.

The ground pins sit at the two ends of the stage row rather than at the ports, because the rooms for the port inductors lie between them. With the pins at the block's ends, across the rooms, the same estimate gives about 85 pH for a 200 um plane, so no plane of a sensible height meets S1 there.

## Decoder row and control lanes

The decoder row is flipped so that its outputs face down, and it sits over the stage row in the gap between the stages' control pins nearest the row's centre. Ten Metal5 lanes, 0.4 um wide on a 1 um pitch, run between the stages' top edge and the decoder. Each decoder output drops on Metal4 to its own lane, and each lane drops to its stage's pin on the pin's own layer, Metal3 for bypass and Metal2 for attenuate. The decoder stands where no stage pin lies under it, so a drop from the decoder never meets a drop to a stage. The decoder's vss rail runs on Metal3 to the rf_in-side column and down its riser into the plane, and its vdd runs on Metal3 to the right and up to the top edge. Its inputs run straight up to the top edge.

## Bleed resistor

The bleed resistor is the netlist writer's chain of rppd bias units (three in this sizing), drawn as a serpentine in its own ring of substrate ties in the rf_in-side column. Its rf_in end is lifted on Metal4 to the trunk and its vss end drops on Metal2 into the plane, and its ring is tied down to the plane on Metal1. `make substrate-ties` checks its ring with the stages' rings in the block's GDS.
