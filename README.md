# gomatt

gomatt is a 5-bit digitally stepped attenuator for 0.5 to 2.5 GHz receive chains on IHP SG13G2. Five switched resistive stages of 1, 2, 4, 8 and 16 dB give 0 to 31 dB in 1 dB steps, matched to 50 ohm in every state. Each stage is a pi, T or bridged-T pad with sg13_lv_nmos switches and rppd resistors. A Tcl package (`gomatt`, in `tool/`) sizes the stages from ngspice sweeps of the kit's devices at each corner and writes the netlist, Magic Tcl scripts in `layout/` draw the cells, and `signoff` judges the result after extraction.

## Set-up

On a machine with the chip tools and the IHP SG13G2 kit under `$PDK_ROOT`:

    make          # builds the default views (today the leaf cells)
    make test     # every test, then signoff run signoff/step_attenuator.toml

`.ci/run` installs what these need and calls `make test`.

The project needs `signoff`, the sign-off tool of the team, on PATH. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only items that are listed, with their reasons, in `signoff/pending`.

## Cells drawn so far

| Cell | Contents |
| --- | --- |
| switch_finger | one sg13_lv_nmos finger, L = 0.13 um, W = 5 um, tiling by mirror with shared diffusions |
| switch_array | 8 fingers of switch_finger, one 40 um switch |
| rppd_unit | one 2 um by 2 um rppd segment |
| rppd_array | 4 by 4 rppd_unit inside a ring of substrate ties |
| rppd_bias_unit | one 0.5 um by 15 um rppd segment for gate and bleed resistors |

The specification is `signoff/step_attenuator.limits.toml`, a copy of the locked file that is never edited here. Documents are in `doc/`.
