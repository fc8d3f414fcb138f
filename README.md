# gomatt

gomatt is a 5-bit digitally stepped attenuator for 0.5 to 2.5 GHz receive chains on IHP SG13G2. Five switched resistive stages of 1, 2, 4, 8 and 16 dB give 0 to 31 dB in 1 dB steps, matched to 50 ohm in every state. Each stage is a pi, T or bridged-T pad with sg13_lv_nmos switches and rppd resistors. A Tcl package (`gomatt`, in `tool/`) sizes the stages from ngspice sweeps of the kit's devices at each corner and writes each stage as a SPICE subcircuit (the netlist of the whole block is not written yet), Magic Tcl scripts in `layout/` draw the cells, and `signoff` judges the result after extraction.

## Set-up

On a machine with the chip tools and the IHP SG13G2 kit under `$PDK_ROOT`:

    make          # draws the leaf cells and sizes the stages
    make test     # every test, then signoff run signoff/step_attenuator.toml

`.ci/run` installs what these need and calls `make test`. `make docs` copies the generated reports into `doc/`, where signoff holds them equal to the ones just built.

## Sizing

`design/step_attenuator.tcl` holds the bits, band, impedance, kit, switch finger, rppd units and budgets. `make sizing` runs the ngspice sweeps of sg13_lv_nmos (every count from 1 to 64 fingers) and rppd at seven corners (`tool/gomatt characterise`) and then chooses the pad, K_SW, switch widths and order of each stage (`tool/gomatt size`). It writes `build/sizing/step_attenuator.params.tcl` and the report `doc/sizing.md`, and prints every budget the result breaks. `make stage-compare` writes each chosen stage as a schematic of kit devices and holds the tool's stage model to ngspice on it (`tool/gomatt compare-stages`).

| Report | Contents |
| --- | --- |
| doc/switch_characterisation.md | on-resistance and capacitances per um, rppd units, at every corner |
| doc/switch_finger.md | the extracted switch_array against its schematic |
| doc/sizing.md | the chosen stages, every candidate, predicted figures and margins at every corner, the trim |
| doc/stage_compare.md | each chosen stage in the tool's model against ngspice on its schematic |
| doc/design_review.rst | findings on the architecture and what covers each |

The project needs `signoff`, the sign-off tool of the team, on PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that are listed, with their reasons, in `signoff/pending`.

## Cells drawn so far

| Cell | Contents |
| --- | --- |
| switch_finger | one sg13_lv_nmos finger, L = 0.13 um, W = 5 um, tiling by mirror with shared diffusions |
| switch_array | 8 fingers of switch_finger, one 40 um switch |
| rppd_unit | one 2 um by 2 um rppd segment |
| rppd_array | 4 by 4 rppd_unit inside a ring of substrate ties |
| rppd_bias_unit | one 0.5 um by 15 um rppd segment for gate and bleed resistors |

Every cell is extracted with parasitics "rc", so the netlists that the benches simulate hold wiring resistance as well as capacitance. The traps in signoff's notes on drawn layouts advise "c" where Magic's resistance extraction fails, as it can on cells without a MOS. The three rppd cells hold no MOS but extract with "rc" and pass pex, so no cell is kept on "c".

The specification is `signoff/step_attenuator.limits.toml`, a copy of the locked file that is never edited here. Documents are in `doc/`.
