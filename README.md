# gomatt

gomatt is a 5-bit digitally stepped attenuator for 0.5 to 2.5 GHz receive chains on IHP SG13G2. Five switched resistive stages of 1, 2, 4, 8 and 16 dB give 0 to 31 dB in 1 dB steps, matched to 50 ohm in every state. Each stage is a pi, T or bridged-T pad with sg13_lv_nmos switches and rppd resistors. A Tcl package (`gomatt`, in `tool/`) sizes the stages from ngspice sweeps of the kit's devices at each corner and writes the netlist of the whole block, Magic Tcl scripts in `layout/` draw the cells, and `signoff` judges the result after extraction.

## Set-up

On a machine with the chip tools and the IHP SG13G2 kit under `$PDK_ROOT`:

    make          # sizes the stages and draws the leaf cells and the stages
    make test     # every test, then signoff run signoff/step_attenuator.toml

`.ci/run` installs what these need and calls `make test`. `make docs` copies the generated reports into `doc/`, where signoff holds them equal to the ones just built.

## Sizing

`design/step_attenuator.tcl` holds the bits, band, impedance, kit, switch finger, rppd units and budgets. The tool evaluates every stage and cascade at the band's two edges and its centre (0.5, 1.5 and 2.5 GHz for the default design), sizes each pad at the centre and each gate resistor at the lower edge, and the device sweeps run at the same three frequencies. `make band-case` sizes the default design moved to 1 to 3 GHz, and the tool's tests hold its report to its own frequencies. `make sizing` runs the ngspice sweeps of sg13_lv_nmos (every count from 1 to 64 fingers) and rppd at twelve corners, the three of the specification and nine crossings of its ranges (`tool/gomatt characterise`), and then chooses the pad, K_SW, switch widths and order of each stage (`tool/gomatt size`). It writes `build/sizing/step_attenuator.params.tcl` and the report `doc/sizing.md`, and prints every budget the result breaks, the time of each phase of the search and its count of cascade evaluations (one code at one corner and frequency). That output is also kept in `build/sizing/size.log`, and the times never go into the report. `make bench-sizing` runs the sizing of the default design `BENCH_RUNS` times (3 unless given) on core `BENCH_CORE` (0 unless given) and prints each run's wall time and the median. `make netlist` writes the whole block to `build/netlist/step_attenuator.spice` (`tool/gomatt netlist`), with the stages in their chosen order, a decoder row of kit cells and a bleed resistor of at least 20 kOhm from rf_in to VSS at every corner. `make docs` copies it to `netlist/`, where signoff holds it equal to the one just built. `make stage-compare` writes each chosen stage as a schematic of kit devices and holds the tool's stage model to ngspice on it (`tool/gomatt compare-stages`). `make prediction` holds the tool's typical prediction of the whole line (`tool/gomatt predict`) to the sparam bench on the schematic, and the tool's settling, input P1dB and decoder current at each corner (`tool/gomatt predict-block`) to the settle, p1db and supply benches, and adds both to the sizing report. Settling is held within 30% of the bench; the other two are shown beside it. The same step holds the tool's prediction of the drawn block (`tool/gomatt predict-drawn`), with the design's layout factors, stage and pad wiring and top-cell allowance, to the sparam bench on the block extracted with "rc" at typical, within 0.15 dB in insertion loss, 1 dB in either return loss, 0.2 dB in the state error of each code and 2 degrees in phase spread, and gives the top cell's share of the code-0 loss against the extracted stages (`make stage-extracted`). Two design settings carry the top cell: extraction_pf, its capacitance on the RF path spread over the junctions of the line, and vss_return_ohm, a resistance of vss that every shunt arm shares on its way to the vss port. The return couples the stages, so the largest codes lose attenuation. Both are fitted to an extracted block by `benches/top_cell_study.py`, which reads the netlist that `make prediction` leaves in build/prediction_extracted/netlists. The return follows the trunk height of the tallest stage, so a sizing that changes it needs the fit again.

The tool's model of a drawn stage adds to the schematic the switch's layout factors and two wiring settings of the design: stage_wiring, the trunk at each port, and pad_wiring, the ends of each chain of a series resistor and each shunt arm's path from its RF node to vss. Both are fitted to the extracted stages by `benches/stage_parasitics_study.tcl`, which also runs an extracted stage with one class of parasitic removed at a time, and `make stage-extracted` holds the model to the extracted stages within 0.1 dB in loss and step and 1 dB in return loss at 1.5 and 2.5 GHz.

Each switch group's gate resistor is a chain of rppd bias units chosen by the tool from two conditions, isolation of the gate at the band's lower edge and settling, and the device sweeps hold each finger count's gate through its own chain. The sizing report gives both conditions for every group.

| Report | Contents |
| --- | --- |
| doc/switch_characterisation.md | on-resistance and capacitances per um, rppd units, at every corner |
| doc/switch_finger.md | the extracted switch_array against its schematic |
| doc/sizing.md | the chosen stages, gate resistors, every candidate, predicted figures and margins at every corner, the trim, and the prediction against the schematic |
| doc/stage_compare.md | each chosen stage in the tool's model against ngspice on its schematic |
| doc/stage_extracted.md | each drawn stage, extracted with "rc", against the tool's model of the drawn stage (`make stage-extracted`) |
| doc/design_review.rst | findings on the architecture and what covers each |
| doc/crossings.md | every corner row of the extracted block at the specification's corners and the crossings, beside the tool's prediction (`make crossings`, not rebuilt in CI) |

The design file's `override` setting changes the chosen stage of a bit after the search, for example `set override {16 {open_arm a}}`. The tool honours it even where a budget breaks, so it still writes every output and prints the broken budgets, and the sizing report's figures are those of the overridden stages. The gate resistors of an overridden stage follow their rule for its new finger counts. An override that gives a key twice, an unknown key or a bad value fails before anything is written.

| Key | Value | Effect |
| --- | --- | --- |
| series_fingers | a whole number above 0 | fingers of the series switch |
| shunt_fingers | a whole number above 0 | fingers of each shunt switch |
| series_scale | a positive number | the chosen series fingers times the value, rounded, at least 1 |
| open_arm | a or b | a pi's R_P arm at port a (rf_in side) or b (rf_out side) is left out with its shunt switch and gate resistor |

`open_arm` is refused on a tee or bridged-T, whose one arm sits in the middle, and one pi can leave out only one of its arms. The params file carries it as `open_arms`, and the stage model, the netlist, the stage schematic and the stage layout all leave the arm out, so the drawn stage still matches its schematic. The default design sets no override, and only the fault patches set one (`tests/faults/quarter_width_series.patch`, `open_shunt_16db_match.patch` and `open_shunt_16db_output.patch`).

## Port inductor

The port spiral is a symmetric octagon of nr_r turns on TopMetal2 (3 um thick), with the two leads side by side leaving the outer turn at the bottom. At each change of turn the path crosses over on TopMetal2 and comes back under on TopMetal1, with a TopVia2 array at both ends of the underpass. Its w, s, d and nr_r are the kit's inductor2 parameters (d is the inner turn's width across the flats), and they come from the sizing's params file (key `inductor`), which holds the spiral that the tool picks from the design's `inductor_grid` (below). `tool/gomatt port-inductor` writes the cell's polygons (`gomatt::inductor::geometry` in `tool/inductor.tcl`) and its schematic, and `layout/port_inductor.py` draws them in KLayout, because Magic draws no octagon. The cell carries the IND marker (27/0) 30 um beyond the outer turn with the text inductor2, IND pins and texts LA and LB, TopMetal2 pins at the lead ends, the nofill markers of every fillable layer and PWell:block over the marker, and a ring of substrate ties on vss 2 um outside it, so that the spiral's substrate has a port. signoff extracts the cell with the kit's KLayout LVS deck, which reads w, s, d and nr_r from the drawn metal.

| Port | Layer | Where |
| --- | --- | --- |
| LA | TopMetal2 | left lead, at the marker's bottom edge |
| LB | TopMetal2 | right lead, at the marker's bottom edge |
| vss | Metal1 | the tie ring |

The model is `models/inductor2.lib`, a two-pi subcircuit named after the kit's device. `tool/gomatt inductor-model` computes it from the same centreline that the cell is drawn from (`make build/models/inductor2.lib`, copied by `make docs`, and held to the rebuilt copy by `make inductor-model-check`, since signoff reads any .lib as Liberty): series L as the Greenhouse sum of Grover's partial inductances of the drawn segments, series R from the kit's sheet resistances with a skin ladder fitted at the band's three frequencies, one coupling capacitor across the spiral, and at both ends and the middle an oxide capacitance with a substrate R and C behind it. Its parameter `oxide=0` leaves those shunt networks out. Magic shorts a spiral's pins, so signoff takes our own netlist of the cell (`extracted`), written by `layout/own_extracted.py`: Magic's "rc" extraction of the cell with the spiral's metal removed and its pins kept, one inductor2 line with `oxide=0`, and the shunt networks as elements from `tool/gomatt inductor-values`. The script checks the drawn sizes against the schematic's (within 1%, as the kit's LVS deck does), 30 um of clearance around the turns, and that the netlist holds at least half of Magic's capacitance of the unchanged cell.

Note that Magic reads the nofill markers as layers of their own. Its capacitance of port_inductor, drawn with 10 um turns, was 27 fF with them and 69 fF without (layout/own_extracted.py's Magic runs on that cell), so Magic under-reads any metal under a nofill marker.

`make em` solves the drawn port_inductor with Palace and writes `em/port_inductor_em.tsv`, which names its spiral and each run's time and memory. `checks/inductor_model.py` holds the model of the table's spiral to it in CI (`make inductor-model-check`, doc/port_inductor.md), and the document names the sizing's spiral beside it. A figure outside tolerance, or a table of a spiral other than the sizing's, passes only while signoff/pending holds row gomatt:check:inductor_model, which gives the figure. `make em` installs palace-solver and gmsh into build/em/venv on its first run, takes about 7 minutes on 4 ranks and about 7 GiB, and is not part of CI. `em/README.md` gives the mesh, ports and boundaries.

### Port spirals in the sizing

The tool sizes the two port spirals with the stages. Every spiral of `inductor_grid` that the geometry can draw gets its model and the top cell's box (its marker square as a room at each end, `floor_plan` beside it), and spirals whose box leaves under `area_margin` of the area row are dropped. The cascade of every code at every corner carries the spiral's two-pi at rf_in and rf_out. The stages are searched with the smallest kept spiral, then the tool takes the smallest inductance whose worst return loss reaches, within `inductor_level_db`, the level that the line's resistance sets (its worst return loss at the band's lower edge) while the line's capacitance stays under the ladder's ceiling for a cut-off at `cutoff_ratio` times the band's top, and the stages are searched again with it until the pick stays. The section Port inductors of doc/sizing.md lists every spiral with its verdict. The netlist writer puts an inductor2 at each port (`Xinductor_in rf_in line_in`, `Xinductor_out line_out rf_out`, substrate on vss), and the top cell places a copy of the ring-less cell port_spiral in each room (doc/layout.md). signoff takes our own netlist of the block, written by layout/own_extracted.py, which gives every floating piece of metal that Magic finds a 1 Tohm path to vss so that ngspice's operating point needs no transient fallback.

The top cell's allowance (extraction_pf and vss_return_ohm) was fitted by `benches/top_cell_study.py` on the block without spirals. Our own netlist keeps Magic's net names, which that study cannot read, so on the block with its spirals `benches/top_cell_scan.py` scans the pair against the sparam bench on the extracted block, with the limits of `make prediction`.

## Benches

The block's schematic is `netlist/step_attenuator.spice`. signoff runs the spec rows' benches on the extracted block, and ngspice uses its KLU solver (`[spice]` in the configuration), which ran the sparam bench on the extracted block about 16 times faster than the default solver with the same S parameters.

| Bench | What it runs | Figures |
| --- | --- | --- |
| benches/sparam.sp | `.sp` from 0.5 to 2.5 GHz in 41 points, every code and enable low, through the decoder from vdd; `benches/sparam_figures.py` reduces the written S parameters | insertion_loss_db, input_return_loss_db, output_return_loss_db, state_error_db, state_error_rms_db, phase_spread_deg, enable_low_transmission_db |
| benches/supply.sp | operating point in every code with enable high, and in codes 0 and 31 with enable low | decoder_current_ua, the greatest vdd current |
| benches/p1db.sp | transient at 0.5, 1.5 and 2.5 GHz in code 0 from a 50 ohm source, eight runs a tone: the small-signal gain at -20 dBm, the top at 15 dBm, then six halvings of the bracket, with the 1 dB point interpolated in the last one | input_p1db_dbm, the least over the tones; where a tone has not compressed by 1 dB at 15 dBm, 15 and a line saying it is a lower bound |
| benches/settle.sp | one 399 ns transient under a 1.5 GHz tone: enable rising at code 0, 0 to 31, enable rising at code 31, 31 to 0, 15 to 16 and 16 to 15, each 60 ns before the next edge, with two set-up edges of 19 ns (enable falling, 0 to 15) to reach the states the others start from; `benches/settle_figures.py` takes the envelope in each period of the tone | settling_ns, the greatest time after a measured edge at which the envelope last leaves 0.1 dB of its final value (the mean over the last 5 ns before the next edge); a step still outside the band in those 5 ns, set-up edges included, gives no figure |
| benches/ac_ports.sp | `.ac` with 50 ohm port terminations, driven from each port in turn, every code | none; `make sparam-agreement` reduces it to S with scikit-rf (`checks/sparam_agreement.py`) and holds it to the sparam bench within 0.05 dB and 0.5 degrees at typical |
| benches/sparam_return.sp | the sparam bench with an inductor between the block's vss and ground, the return that every shunt arm shares | as sparam; run only by `make crossings` |

The sizing budgets eight corners (`budget_corners` in the design file): the specification's three, slow_cold, fast_hot_low, slow_hot_low, and the passives against the transistors at the temperature extremes (slow_fet_bcs_hot, fast_fet_wcs_cold). It also predicts the crossings it does not budget, the same at 27 C (slow_fet_bcs, fast_fet_wcs) and typical at 1.08 and 1.32 V (typical_low, typical_high). `make crossings` runs the crossing study on the extracted block outside CI: the sparam and supply benches at all twelve corners (`signoff/crossings.toml`, which adds the nine to the locked three), the p1db and settle benches at slow_hot_low and at the corner where the tool puts their worst, and the sparam bench with a shared vss return at typical and slow_hot, at the vss plane's greatest estimated return inductance (doc/return_inductance.md) and at 70, 85 and 100 pH. `benches/crossings.py` writes doc/crossings.md from the runs, beside `tool/gomatt predict-corners`, with the command and commit that made it. It takes about 11 minutes on 8 cores and is not rebuilt in CI, so the block it names must be built first (`make layout return-inductance`).

The project needs `signoff`, the sign-off tool of the team, on PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that are listed, with their reasons, in `signoff/pending`.

## Datasheet

doc/datasheet.md is the block's datasheet: its pins, operating conditions, every row at each corner with its margin and the place where it is worst, the Monte Carlo spread, the enable-low transmission, the largest shared return inductance, the area and keep-out, and four plots in doc/datasheet/. `make datasheet` writes it from the last `signoff run` (its report.json and the sparam bench's raw S files in build/signoff/step_attenuator) with `benches/datasheet.py`, and `make datasheet-docs` copies it into doc/. `make test` rebuilds it after signoff run and compares the text with the committed copy (`make datasheet-check`); the plots are not compared. `make touchstone` writes one .s2p per code and corner of the same run into build/touchstone/ (`benches/touchstone.py`, through scikit-rf), for cascading the block with an LNA; they are not committed.

## Placing the block

The block is 759.68 by 175.65 um (`build/gds/step_attenuator.gds`). `make lef` writes its abstract for OpenROAD, `build/lef/step_attenuator.lef` (`layout/lef.py`, with the layer names of the kit's `sg13g2_tech.lef`): CLASS BLOCK, the box, each pin on its own metal at its label, and obstructions over the rest of the outline on Metal1 to TopMetal2, so no wire of the chip crosses the block. signoff's lef check runs on it.

| Pin | Direction | Layer | Place |
| --- | --- | --- | --- |
| rf_in | inout | TopMetal2 | bottom edge, 8 um wide |
| rf_out | inout | TopMetal2 | top edge, 8 um wide |
| code_0 to code_4 | input | Metal2 | top edge |
| enable | input | Metal3 | top edge |
| vdd | inout, power | Metal3 | top edge |
| vss | inout, ground | TopMetal2 | two ports at the ends of the trunk, each with a strip of the vss plane at the bottom edge below it |

Both vss ports should be tied to the chip's ground with as little shared inductance as can be had: every shunt arm returns through vss, and the crossing study (doc/crossings.md) holds the state error with up to 70 pH of inductance shared between vss and the RF ports' ground, not with 85 pH.

The block carries a fill keep-out: the nofill marker (datatype 23) of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 over its whole outline, 133,438 um2 (`layout/keepout.py`, held by `make fill-keepout`, `checks/fill_keepout.py`). The kit's rule GFil.i takes no GatPoly:nofill piece over 400 um across, so GatPoly's marker comes in two pieces with a 0.35 um cut between them, narrower than any GatPoly filler. The block runs no density check and holds no fill, so the chip's fill elsewhere must carry the kit's global density rules for this area too. Magic reads the nofill markers as obstruction types that shield the metal above them from the substrate, so our own extraction leaves them out.

`xschem/step_attenuator.sym` is the block's symbol, with its pins in the order of `netlist/step_attenuator.spice`, and `xschem/step_attenuator_tb.sch` a testbench with two 50 ohm ports, the supply, enable and the code sources. `make xschem-check` netlists the testbench with xschem in batch mode, holds its instance to the block's ports and runs the deck once in ngspice.

## Cells drawn so far

| Cell | Contents |
| --- | --- |
| switch_finger | one sg13_lv_nmos finger, L = 0.13 um, W = 5 um, tiling by mirror with shared diffusions |
| switch_array | 8 fingers of switch_finger, one 40 um switch |
| rppd_unit | one 2 um by 2 um rppd segment |
| rppd_array | 4 by 4 rppd_unit inside a ring of substrate ties |
| rppd_bias_unit | one 0.5 um by 15 um rppd segment for gate and bleed resistors |
| stage_1db | the 1 dB stage, drawn from the sizing by the shell of its pad (a pi) |
| stage_2db | the 2 dB stage, drawn the same way (a pi) |
| stage_4db | the 4 dB stage, drawn the same way (a pi) |
| stage_8db | the 8 dB stage, drawn the same way (a pi) |
| stage_16db | the 16 dB stage, drawn the same way (a pi) |
| decoder_row | the kit's sg13g2_nor2b_1 and sg13g2_and2_1 of every bit, placed in one row as instances |
| step_attenuator | the whole block: a port spiral at each end, the stages along one trunk between them, the vss plane, the decoder row, the bleed resistor and the ports (doc/layout.md) |
| port_spiral | port_inductor without its tie ring, as the block places it |
| port_inductor | the port spiral: an octagon of two turns on TopMetal2 with a TopMetal1 underpass, its marker, pins and substrate-tie ring (below and doc/port_inductor.md) |

`make layout` draws the leaf cells and then one stage for each entry of `build/sizing/step_attenuator.params.tcl` and the decoder row, so a new sizing redraws the stages and needs no hand edits. It runs the sizing first when the params file is missing or older than the tool and design. `layout/build.tcl` takes the cell from `GOMATT_CELL` and the params file from `GOMATT_PARAMS` and sources the shell of the stage's pad (`layout/stage_pi.tcl`, `layout/stage_tee.tcl` or `layout/stage_bridged_t.tcl`), which builds its blocks with the procedures in `layout/stage_common.tcl`. A pi stage with an arm in `open_arms` is drawn without that arm, in the same outline, so its trunk and ports stay where they were. `make stages` writes the schematic of each stage, the netlist writer's own subcircuit, to `build/netlist/stage_<bit>db.spice`, and signoff compares the two.

Each switch is a row of mirrored switch_finger cells sharing their diffusions, as in switch_array. Each rppd unit of a resistor and each bias unit of a gate resistor is its own instance, wired into the series and parallel groups of the sizing, and every array and every switch sits in its own closed ring of substrate ties on vss. The resistor arrays are built in tiers with a bus between tiers, so that chains of different lengths need no long straps, and each bus reaches its net through a Via1 array along its whole length. The RF path runs on TopMetal1: a 6 um trunk along the top of the stage, split between a and b, and spines from it down to the series switch, the resistors and the arms. A stage abuts the next one at its trunk.

| Port | Layer | Where |
| --- | --- | --- |
| a | TopMetal1 | left edge, on the trunk |
| b | TopMetal1 | right edge, on the trunk |
| bypass | Metal3 | top edge |
| attenuate | Metal2 | top edge, on a wire along it |
| vss | Metal1 to Metal3 | a 4 um strap along the whole bottom edge, for the top cell to join into its plane |

The present sizing gives only pi stages. The tee and bridged-T shells were run on a params file written by hand, with two stages of each pad and stages with one-finger switches, and all of them passed drc, lvs and pex in signoff. That file is not kept in the project.

The decoder row is drawn by `layout/decoder_row.tcl` from the count of bits in the params file, and `make stages` writes its schematic, the netlist writer's decoder_row subcircuit, to `build/netlist/decoder_row.spice`. Magic reads the kit's `sg13g2_stdcell.gds` after `gds readonly true`, so the gates keep the kit's layers and are written out unchanged, and places them abutted on CoreSite, a nor2b_1 and then an and2_1 for each bit, bit 0 on the left. The gates hold their own well and substrate ties, and drc asks for no tap or fill cell. With five bits the row is 24 um wide and 6 um high (the cells' 3.78 um, 1.5 um of input wiring below them and 0.72 um above them for the outputs). The gate widths, CoreSite and the pin rectangles come from the kit's `sg13g2_stdcell.lef`. Each pin is taken up to Metal2 by a Via1 on the widest of its Metal1 rectangles that holds one, and enable joins the ten gates on a Metal3 bus.

| Port | Layer | Where |
| --- | --- | --- |
| bypass_i, attenuate_i | Metal2 | top edge, above the output pin of each gate (bypass_i at x = 4.8 i + 1.895 um, attenuate_i at x = 4.8 i + 4.425 um) |
| code_i | Metal2 | bottom edge, at x = 4.8 i + 1.895 um |
| enable | Metal3 | a 0.3 um bus along the whole bottom edge |
| vdd, vss | Metal3 | 0.44 um straps over the kit's Metal1 rails the length of the row, tied down by Via1 and Via2 stacks |

Here x is measured from the left edge of the first gate, and the kit's NWell reaches 0.27 um beyond either end of the row.

Every cell is extracted with parasitics "rc", so the netlists that the benches simulate hold wiring resistance as well as capacitance. The traps in signoff's notes on drawn layouts advise "c" where Magic's resistance extraction fails, as it can on cells without a MOS. The three rppd cells hold no MOS but extract with "rc" and pass pex, so no cell is kept on "c".

Extraction cannot see substrate ties, so `make substrate-ties` (`checks/substrate_ties.py`) requires a closed ring of them around every rppd array in rppd_array, in each stage GDS that the sizing names and in the whole block's GDS, and `make test` runs it before signoff. A GDS that is missing fails it. rppd_unit and rppd_bias_unit are not checked on their own, because the arrays that tile them draw the ring.

The specification is `signoff/step_attenuator.limits.toml`, a copy of the locked file that is never edited here. Documents are in `doc/`.
